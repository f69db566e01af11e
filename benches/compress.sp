denvmod compress: gain drop at the drive that gives -9 dBm output at small-signal gain
.include benches/harness.spice

* lo port and mixer load
vlo lo_p lo_drive dc 0 ac 1 portnum 1 z0 100
vdrive lo_drive lo_n dc 0 sin(0 0 24.125e9)
vout out_p out_n dc 0 ac 0 portnum 2 z0 100
cmixer out_p out_n 60f

.control
set wr_singlescale
set wr_vecnames

* small-signal gain
sp lin 3 24.0e9 24.25e9 0
let gain_ss = db(s_2_1[1])
echo "gain_ss_db = $&gain_ss"

* source amplitude for -9 dBm out at that gain, available power vs^2 / (8 z0)
let pin_dbm = -9 - gain_ss
let drive = sqrt(8 * 100 * 1e-3 * 10^(pin_dbm / 10))
let small = drive / 100
set drive_v = "$&drive"
set small_v = "$&small"
echo "lo_amplitude_v = $drive_v"
echo "small_amplitude_v = $small_v"

* small and large drive, same time step. the large drive shifts the driver base bias, which
* settles through its 1 kohm feed over several ns, so each run is 8 ns long and the post step
* compares its last two 48-cycle windows.
alter @vdrive[sin] = [ 0 $small_v 24.125e9 ]
tran 1p 8n
let out_diff = v(out_p) - v(out_n)
wrdata small.txt out_diff
alter @vdrive[sin] = [ 0 $drive_v 24.125e9 ]
tran 1p 8n
let out_diff = v(out_p) - v(out_n)
wrdata large.txt out_diff
.endc
.end
