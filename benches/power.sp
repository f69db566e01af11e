denvmod power: supply power after power-up with reset asserted, state 0, lo at the compression drive
.include benches/harness_logic.spice

* supply ramps up at power-up; sp uses the dc value
vdd vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})

* reset asserted, clock idle
va_clk a_clk 0 0
va_rst_n a_rst_n 0 0
va_load a_load 0 0
va_state0 a_state0 0 0
va_state1 a_state1 0 0
va_state2 a_state2 0 0
va_state3 a_state3 0 0

* lo port and mixer load
vlo lo_p lo_n dc 0 sin(0 1m 24.125e9) ac 1 portnum 1 z0 100
vout out_p out_n dc 0 ac 0 portnum 2 z0 100
cmixer out_p out_n 60f

.control
* compression drive from the small-signal gain
sp lin 1 24.125e9 24.125e9 0
let gain_ss = db(s_2_1[0])
let pin_dbm = -9 - gain_ss
let drive = sqrt(8 * 100 * 1e-3 * 10^(pin_dbm / 10))
alter @vlo[sin] = [ 0 $&drive 24.125e9 ]

tran 1p 8n
* 48 whole lo cycles, settled
let supply_current = -i(vdd)
meas tran current_mean avg supply_current from=5.9274611e-9 to=7.9170984e-9
meas tran supply_v avg v(vdd) from=5.9274611e-9 to=7.9170984e-9
let power = 1e3 * current_mean * supply_v
echo "power_mw = $&power"
.endc
.end
