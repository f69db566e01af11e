denvmod function: whole circuit and gate-level state logic, all 16 states loaded by a burst clock
.include benches/harness_logic.spice

vdd vdd 0 {vdd}

* reset asserted through the operating point, released before the clock starts
va_rst_n a_rst_n 0 pwl(0 0 0.2n 0 0.25n {vdd})

* burst clock, one 500 MHz pulse a load, 3 ns a state
* load order 0 8 4 12 1 9 5 13 2 10 6 14 3 11 7 15
va_clk a_clk 0 pwl(
+ 0 0  0.400n 0  0.450n {vdd}  1.400n {vdd}  1.450n 0  2.400n 0
+ 2.450n {vdd}  3.400n {vdd}  3.450n 0  4.400n 0  4.450n {vdd}  5.400n {vdd}
+ 5.450n 0  7.400n 0  7.450n {vdd}  8.400n {vdd}  8.450n 0  10.400n 0
+ 10.450n {vdd}  11.400n {vdd}  11.450n 0  13.400n 0  13.450n {vdd}  14.400n {vdd}
+ 14.450n 0  16.400n 0  16.450n {vdd}  17.400n {vdd}  17.450n 0  19.400n 0
+ 19.450n {vdd}  20.400n {vdd}  20.450n 0  22.400n 0  22.450n {vdd}  23.400n {vdd}
+ 23.450n 0  25.400n 0  25.450n {vdd}  26.400n {vdd}  26.450n 0  28.400n 0
+ 28.450n {vdd}  29.400n {vdd}  29.450n 0  31.400n 0  31.450n {vdd}  32.400n {vdd}
+ 32.450n 0  34.400n 0  34.450n {vdd}  35.400n {vdd}  35.450n 0  37.400n 0
+ 37.450n {vdd}  38.400n {vdd}  38.450n 0  40.400n 0  40.450n {vdd}  41.400n {vdd}
+ 41.450n 0  43.400n 0  43.450n {vdd}  44.400n {vdd}  44.450n 0  46.400n 0
+ 46.450n {vdd}  47.400n {vdd}  47.450n 0  49.400n 0  49.450n {vdd}  50.400n {vdd}
+ 50.450n 0
+ )
va_load a_load 0 pwl(
+ 0 0  3.800n 0  3.850n {vdd}  4.900n {vdd}  4.950n 0  6.800n 0
+ 6.850n {vdd}  7.900n {vdd}  7.950n 0  9.800n 0  9.850n {vdd}  10.900n {vdd}
+ 10.950n 0  12.800n 0  12.850n {vdd}  13.900n {vdd}  13.950n 0  15.800n 0
+ 15.850n {vdd}  16.900n {vdd}  16.950n 0  18.800n 0  18.850n {vdd}  19.900n {vdd}
+ 19.950n 0  21.800n 0  21.850n {vdd}  22.900n {vdd}  22.950n 0  24.800n 0
+ 24.850n {vdd}  25.900n {vdd}  25.950n 0  27.800n 0  27.850n {vdd}  28.900n {vdd}
+ 28.950n 0  30.800n 0  30.850n {vdd}  31.900n {vdd}  31.950n 0  33.800n 0
+ 33.850n {vdd}  34.900n {vdd}  34.950n 0  36.800n 0  36.850n {vdd}  37.900n {vdd}
+ 37.950n 0  39.800n 0  39.850n {vdd}  40.900n {vdd}  40.950n 0  42.800n 0
+ 42.850n {vdd}  43.900n {vdd}  43.950n 0  45.800n 0  45.850n {vdd}  46.900n {vdd}
+ 46.950n 0  48.800n 0  48.850n {vdd}  49.900n {vdd}  49.950n 0
+ )
va_state0 a_state0 0 pwl(
+ 0 0  15.800n 0  15.850n {vdd}  27.800n {vdd}  27.850n 0  39.800n 0
+ 39.850n {vdd}
+ )
va_state1 a_state1 0 pwl(
+ 0 0  27.800n 0  27.850n {vdd}
+ )
va_state2 a_state2 0 pwl(
+ 0 0  9.800n 0  9.850n {vdd}  15.800n {vdd}  15.850n 0  21.800n 0
+ 21.850n {vdd}  27.800n {vdd}  27.850n 0  33.800n 0  33.850n {vdd}  39.800n {vdd}
+ 39.850n 0  45.800n 0  45.850n {vdd}
+ )
va_state3 a_state3 0 pwl(
+ 0 0  6.800n 0  6.850n {vdd}  9.800n {vdd}  9.850n 0  12.800n 0
+ 12.850n {vdd}  15.800n {vdd}  15.850n 0  18.800n 0  18.850n {vdd}  21.800n {vdd}
+ 21.850n 0  24.800n 0  24.850n {vdd}  27.800n {vdd}  27.850n 0  30.800n 0
+ 30.850n {vdd}  33.800n {vdd}  33.850n 0  36.800n 0  36.850n {vdd}  39.800n {vdd}
+ 39.850n 0  42.800n 0  42.850n {vdd}  45.800n {vdd}  45.850n 0  48.800n 0
+ 48.850n {vdd}
+ )

* lo port, -25 dBm available, and mixer load
vlo lo_p lo_n dc 0 sin(0 50.3m 24.125e9) portnum 1 z0 100
vout out_p out_n dc 0 portnum 2 z0 100
cmixer out_p out_n 60f

* trapezoidal steps of 5 ps at reltol 1e-3 take about 16 CPU-min at typical, gear at 3 ps about
* 23. against a run at 1 ps, gear and reltol 1e-4 both put single states up to 1.5 deg and 0.2 dB
* away, because some states still turn after the largest jumps.
.option klu reltol=1e-3 method=trap

.control
set wr_singlescale
set wr_vecnames
tran 5p 52.8n
let out_diff = v(out_p) - v(out_n)
let clock = v(clk)
let loading = v(load)
let bit0 = v(state0)
let bit1 = v(state1)
let bit2 = v(state2)
let bit3 = v(state3)
wrdata function.txt out_diff clock loading bit0 bit1 bit2 bit3
let supply = v(vdd)
let supply_start = supply[0]
echo "supply_v = $&supply_start"
.endc
.end
