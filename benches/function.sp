denvmod function: whole circuit with steer_ctrl co-simulated, all 16 states loaded by a burst clock
.include benches/harness_cosim.spice

vdd vdd 0 {vdd}

* reset, two clock edges that release it, then one load every 4.5 ns in the order of the file
.model stimulus d_source input_file="$ROOT/benches/function_stimulus.txt"
astimulus [d_clk d_rst_n d_load d_state3 d_state2 d_state1 d_state0] stimulus

* lo port and mixer load, -25 dBm available unless a sweep sets lo_dbm
.param lo_dbm = -25
.csparam lo_dbm_v = {lo_dbm}
vlo lo_p lo_n dc 0 sin(0 50.3m 24.125e9) portnum 1 z0 100
vout out_p out_n dc 0 portnum 2 z0 100
cmixer out_p out_n 60f

.option klu reltol=1e-3 method=trap
.save v(out_p) v(out_n)

.control
* ngspice cuts trtol to 1 in any deck with xspice devices. a large one instead holds every
* step at 4 ps, because a truncation check that shortens some steps and not others moves the
* trapezoidal rule's phase error of the tanks from slot to slot
set xtrtol=50
set wr_singlescale
set wr_vecnames
let lo_amplitude = sqrt(8 * 100 * 1e-3 * 10^(lo_dbm_v / 10))
alter @vlo[sin] = [ 0 $&lo_amplitude 24.125e9 ]
echo "lo_dbm = $&lo_dbm_v"
tran 4p 76.45n
let out_diff = v(out_p) - v(out_n)
wrdata function.txt out_diff
eprvcd d_clk d_load d_state3 d_state2 d_state1 d_state0 > function.vcd
.endc
.end
