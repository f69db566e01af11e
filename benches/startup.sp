denvmod startup: the bias network reaches its operating point after a supply ramp, state 0, no lo
.include benches/harness.spice

* lo and output ports, undriven, mixer capacitance
vlo lo_p lo_n dc 0 portnum 1 z0 100
vout out_p out_n dc 0 portnum 2 z0 100
cmixer out_p out_n 60f

* newton from the initial guess never converges here, so go straight to gmin stepping
.option noopiter
.csparam supply_v = {vdd}

.control
set wr_singlescale
set wr_vecnames

* operating point that the start-up must reach
op
let supply_op = -1e3 * i(vdd)
let line_op = v(xdut.xbias.xcore.line)
let iref_op = v(iref)
echo "supply_op_ma = $&supply_op"
echo "line_op_v = $&line_op"
echo "iref_op_v = $&iref_op"

* both supplies ramp together. the high steering inputs ramp with them, as the logic on vdd
* would, since a dc source holds its full level from t = 0 even under uic.
alter @vdd[pwl] = [ 0 0 1e-9 $&supply_v ]
alter @vref_supply[pwl] = [ 0 0 1e-9 $&supply_v ]
foreach pin i_pos0 i_pos1 i_pos2 q_dump0 q_dump1 q_dump2
  alter @va_{$pin}[pwl] = [ 0 0 1e-9 $&supply_v ]
end

* every node starts at 0 V with the supplies off. the slowest corner settles near 85 ns, so
* 1 us leaves the last 20 % to show it stays. a 1 ns step reads the start-up within 0.1 ns of
* a 0.25 ns step at slow_cold and slow_hot, at a third of the cpu time.
save vdd#branch xdut.xbias.xcore.line iref
tran 1n 1u uic
let supply_ma = -1e3 * i(vdd)
let line_v = v(xdut.xbias.xcore.line)
let iref_v = v(iref)
wrdata startup.txt supply_ma line_v iref_v
.endc
.end
