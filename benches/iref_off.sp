denvmod iref_off: supply current with iref at 0, from power-up and after iref is removed, state 0, no lo
.include benches/harness.spice

* lo and output ports, undriven, mixer capacitance
vlo lo_p lo_n dc 0 portnum 1 z0 100
vout out_p out_n dc 0 portnum 2 z0 100
cmixer out_p out_n 60f

* newton from the initial guess never converges here, so go straight to gmin stepping. with the
* driver's limiter the last point of the sweep, iref at 0, failed at fast_cold until 1 tohm held
* every node
.option noopiter rshunt=1e12
.csparam supply_v = {vdd}
.csparam iref_on = {iref}

.control
set wr_singlescale
set wr_vecnames

* operating point at the nominal iref
op
let supply_op = -1e3 * i(vdd)
echo "supply_op_ma = $&supply_op"

* supply current against iref, swept down so that every point starts from its converged
* neighbour (from 0 A gmin and source stepping both fail at fast_cold) and a state held
* on at iref = 0 would show
dc iref_src 150u 0 -5u
* the sweep's scale is named i-sweep, which an expression reads only in quotes
let iref_ua = 1e6 * "i-sweep"
let supply_ma = -1e3 * i(vdd)
wrdata iref_sweep.txt iref_ua supply_ma

* supplies and high steering inputs ramp together, since a dc source holds its level from t = 0 under uic
alter @vdd[pwl] = [ 0 0 1e-9 $&supply_v ]
alter @vref_supply[pwl] = [ 0 0 1e-9 $&supply_v ]
foreach pin i_pos0 i_pos1 i_pos2 q_dump0 q_dump1 q_dump2
  alter @va_{$pin}[pwl] = [ 0 0 1e-9 $&supply_v ]
end

* iref at 0 up to 10 us, on from 10 to 12 us, off again up to the end at 22 us
alter @iref_src[pwl] = [ 0 0 10e-6 0 10.01e-6 $&iref_on 12e-6 $&iref_on 12.01e-6 0 ]

* every node starts at 0 V with the supplies off
save vdd#branch iref @iref_src[current]
tran 10n 22u uic
let supply_ma = -1e3 * i(vdd)
let iref_v = v(iref)
let drive_ua = 1e6 * @iref_src[current]
wrdata iref_off.txt supply_ma iref_v drive_ua
.endc
.end
