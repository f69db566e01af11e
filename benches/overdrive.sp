denvmod overdrive: device voltages and supply current at the absolute maximum lo input, state 0
.include benches/harness.spice

* absolute maximum lo input, available power from 100 ohm
.param lo_dbm = -5
.csparam lo_dbm_v = {lo_dbm}

* lo port and mixer load. the lo is switched on at t = 0 unless lo_rise sets a linear rise, which
* make lo_window uses to find the rise that keeps every rating through the limiter's delay
.param lo_rise = 0
.csparam lo_rise_s = {lo_rise}
.param lo_amplitude = {sqrt(0.8 * pwr(10, lo_dbm / 10))}
vlo lo_p lo_drive dc 0 portnum 1 z0 100
blo lo_drive lo_n v = {lo_amplitude} * min(time / {max(lo_rise, 1e-15)}, 1) * sin(6.283185307179586 * 24.125e9 * time)
vout out_p out_n dc 0 portnum 2 z0 100
cmixer out_p out_n 60f

* trapezoidal steps of 2 ps hold the tanks' q, where gear damps them
.option method=trap klu reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
echo "lo_dbm = $&lo_dbm_v"
let lo_rise_ns = lo_rise_s * 1e9
echo "lo_rise_ns = $&lo_rise_ns"

op
let supply_ss = -i(vdd) * 1e3
echo "supply_ss_ma = $&supply_ss"

* with the lo switched on, the driver base feed and the limiter settle over a few ns, so every
* node is kept over the last 2 ns of 8. with a rise, every node is kept from the start and the
* run ends 6 ns after the rise. the supply current is read over the last 24 cycles.
listing e > listing.txt
if lo_rise_s > 0
  let stop = lo_rise_s + 6e-9
  tran 2p $&stop 0 2p
else
  tran 2p 8n 6n 2p
end
write overdrive.raw
.endc
.end
