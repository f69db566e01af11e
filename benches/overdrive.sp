denvmod overdrive: device voltages and supply current at the absolute maximum lo input, state 0
.include benches/harness.spice

* absolute maximum lo input, available power from 100 ohm
.param lo_dbm = -5
.csparam lo_dbm_v = {lo_dbm}

* lo port and mixer load
vlo lo_p lo_drive dc 0 portnum 1 z0 100
vdrive lo_drive lo_n dc 0 sin(0 0 24.125e9)
vout out_p out_n dc 0 portnum 2 z0 100
cmixer out_p out_n 60f

* trapezoidal steps of 2 ps hold the tanks' q, where gear damps them
.option method=trap klu reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
let lo_amplitude = sqrt(8 * 100 * 1e-3 * 10^(lo_dbm_v / 10))
echo "lo_dbm = $&lo_dbm_v"
echo "lo_amplitude_v = $&lo_amplitude"
alter @vdrive[sin] = [ 0 $&lo_amplitude 24.125e9 ]

op
let supply_ss = -i(vdd) * 1e3
echo "supply_ss_ma = $&supply_ss"

* the driver base feed and the bias line settle over a few ns under drive, so every node is
* kept over the last 2 ns of 8 only
listing e > listing.txt
tran 2p 8n 6n 2p
write overdrive.raw
.endc
.end
