denvmod bias_loop: phase margin of the bias loop on the real loads, state 0
.include benches/harness.spice

* lo and output ports, mixer capacitance
vlo lo_p lo_n dc 0 portnum 1 z0 100
vout out_p out_n dc 0 portnum 2 z0 100
cmixer out_p out_n 60f

* a second copy of every block but bias, with the loop of its own bias opened at the line
* driver gate; the steering pins and the supply are shared with the closed copy
iref_copy mirror_copy 0 100u
xmirror_copy_in mirror_copy mirror_copy vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xmirror_copy_out iref_copy mirror_copy vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xcore_copy lo_p_copy lo_n_copy out_p_copy out_n_copy vb_vga_copy vb_drv_copy
+ i_pos0 i_pos1 i_pos2 i_neg0 i_neg1 i_neg2 i_dump0 i_dump1 i_dump2
+ q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2
+ vdd 0 denvmod_core
xbias_open iref_copy vb_vga_copy vb_drv_copy vdd 0 sense gate bias_core
rload_copy out_p_copy out_n_copy 100
vinject gate sense dc 0 ac 0
iinject 0 gate dc 0 ac 0

.control
op
let iref_pin_v = v(iref)
let line_v = v(xdut.xbias.xcore.line)
let line_open_v = v(xbias_open.line)
let supply_ma = -1e3*i(vdd)
echo "iref_pin_v = $&iref_pin_v"
echo "line_v = $&line_v"
echo "line_open_v = $&line_open_v"
echo "supply_both_copies_ma = $&supply_ma"

* middlebrook double injection at the line driver gate
alter vinject ac = 1
ac dec 40 10k 100g
let voltage_ratio = -v(sense)/v(gate)
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 10k 100g
let current_return = -i(vinject)
let current_ratio = -current_return/(current_return + 1)
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let dc_loop_db = loop_db[0]
echo "dc_loop_db = $&dc_loop_db"
echo "unity_hz = $&unity_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
