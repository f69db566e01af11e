denvmod compress: gain drop at the drive that gives -9 dBm output at small-signal gain
.include benches/harness.spice

* lo port and mixer load
vlo lo_p lo_n dc 0 sin(0 1m 24.125e9) ac 1 portnum 1 z0 100
vout out_p out_n dc 0 ac 0 portnum 2 z0 100
cmixer out_p out_n 60f

.control
set wr_singlescale
set wr_vecnames

* small-signal gain
sp lin 1 24.125e9 24.125e9 0
let gain_ss = db(s_2_1[0])
echo "gain_ss_db = $&gain_ss"

* source amplitude for -9 dBm out at that gain, available power vs^2 / (8 z0)
let pin_dbm = -9 - gain_ss
let drive = sqrt(8 * 100 * 1e-3 * 10^(pin_dbm / 10))
let small = drive / 100
echo "lo_amplitude_v = $&drive"
echo "small_amplitude_v = $&small"

* small and large drive, same time step
alter @vlo[sin] = [ 0 $&small 24.125e9 ]
tran 1p 4n
let out_diff = v(out_p) - v(out_n)
wrdata small.txt out_diff
alter @vlo[sin] = [ 0 $&drive 24.125e9 ]
tran 1p 4n
let out_diff = v(out_p) - v(out_n)
wrdata large.txt out_diff
.endc
.end
