denvmod common mode: ring-down of the output common mode after a kick, state 0
.include benches/harness.spice

* lo and output ports, mixer capacitance
vlo lo_p lo_n dc 0 portnum 1 z0 100
vout out_p out_n dc 0 portnum 2 z0 100
cmixer out_p out_n 60f

* equal current pulses into both outputs
ikick_p vdd out_p pwl(0 0 20p 0 30p 1m 40p 0)
ikick_n vdd out_n pwl(0 0 20p 0 30p 1m 40p 0)

.control
* at 2 ps steps the ring grows (ratio 28.7 at typical) when the damping resistor is shorted
tran 2p 1.0n
let common = (v(out_p) + v(out_n)) / 2
let deviation = abs(common - common[0])
meas tran cm_early max deviation from=0.1n to=0.4n
meas tran cm_late max deviation from=0.7n to=1.0n
let cm_ratio = cm_late / cm_early
echo "cm_decay_ratio = $&cm_ratio"
.endc
.end
