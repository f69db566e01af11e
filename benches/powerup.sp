denvmod powerup: output settling after a supply ramp with reset asserted, state 0, lo at the compression drive
.include benches/harness_logic.spice

* the dc value sets the operating point of the sp analysis, the ramp drives the transient
vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})
.csparam supply_v = {vdd}

* the output stays off until the bias line is up, about 35 ns after the ramp at typical with the
* bias network of commit b843617, so the run is 64 ns long. klu and
* reltol 1e-3 as in the function bench hold its cpu time down. a 4 ps step reads the tone about
* 0.3 dB low through interpolation, and the settled level alike.
.option klu reltol=1e-3

* reset asserted throughout, clock idle
va_clk a_clk 0 0
va_rst_n a_rst_n 0 0
va_load a_load 0 0
va_state0 a_state0 0 0
va_state1 a_state1 0 0
va_state2 a_state2 0 0
va_state3 a_state3 0 0

* lo port and mixer load
vlo lo_p lo_drive dc 0 ac 1 portnum 1 z0 100
vdrive lo_drive lo_n dc 0 sin(0 0 24.125e9)
vout out_p out_n dc 0 ac 0 portnum 2 z0 100
cmixer out_p out_n 60f

.control
set wr_singlescale
set wr_vecnames

* compression drive from the small-signal gain
sp lin 3 24.0e9 24.25e9 0
let gain_ss = db(s_2_1[1])
let pin_dbm = -9 - gain_ss
let drive = sqrt(8 * 100 * 1e-3 * 10^(pin_dbm / 10))
set drive_v = "$&drive"
echo "lo_amplitude_v = $drive_v"
alter @vdrive[sin] = [ 0 $drive_v 24.125e9 ]

* the reference mirror ramps with vdd, so iref arrives with the supply
alter @vref_supply[pwl] = [ 0 0 1e-9 $&supply_v ]

* every node starts at 0 V with the supplies off
save out_p out_n
tran 4p 64n uic
let out_diff = v(out_p) - v(out_n)
wrdata powerup.txt out_diff
.endc
.end
