denvmod power: supply power with reset asserted, state 0, lo at the compression drive
.include benches/harness_logic.spice

* the operating point is taken with reset asserted, so every register starts in its
* reset state. no supply ramp is simulated: after a ramp the output stays off for 32 to 51 ns
* and has not settled at 64 ns (powerup bench), which would not fit the run time.
vdd vdd 0 {vdd}

* reset asserted, clock idle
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
* compression drive from the small-signal gain
sp lin 3 24.0e9 24.25e9 0
let gain_ss = db(s_2_1[1])
let pin_dbm = -9 - gain_ss
let drive = sqrt(8 * 100 * 1e-3 * 10^(pin_dbm / 10))
set drive_v = "$&drive"
alter @vdrive[sin] = [ 0 $drive_v 24.125e9 ]

tran 1p 3n
* 24 whole lo cycles, settled
let supply_current = -i(vdd)
meas tran current_mean avg supply_current from=1.9896373e-9 to=2.9844560e-9
meas tran supply_v avg v(vdd) from=1.9896373e-9 to=2.9844560e-9
let power = 1e3 * current_mean * supply_v
echo "power_mw = $&power"
.endc
.end
