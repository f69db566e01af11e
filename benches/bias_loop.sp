bias loop stability and operating point

.param fc=24.125e9 quality=12
.param lsum=130p lout=250p

vsupply vdd 0 {vdd}

* reference current from a pmos mirror on vdd
iset mirror 0 dc 100u
xmirror_in mirror mirror vdd vdd sg13_lv_pmos w=10u l=1u
xmirror_out feed mirror vdd vdd sg13_lv_pmos w=10u l=1u
vpin feed iref dc 0

* bias network as placed, for the operating point
xbias iref vb_vga vb_drv vdd 0 bias
xload vb_vga vb_drv vdd 0 loads

* a second copy with its loop opened at the line driver gate, on its own loads and mirror
xmirror_copy feed_copy mirror vdd vdd sg13_lv_pmos w=10u l=1u
xbias_open feed_copy vb_vga_copy vb_drv_copy vdd 0 sense gate bias_core
xload_copy vb_vga_copy vb_drv_copy vdd 0 loads
vinject gate sense dc 0 ac 0
iinject 0 gate dc 0 ac 0

.subckt loads vb_vga vb_drv vdd vss

* vga transconductors behind the polyphase bias feed, collectors held where the cascodes put them
xppf_feed vb_vga ppf_bias vss rppd w=1e-6 l=1.665e-6
xppf_decouple ppf_bias vss cap_cmim w=26u l=26u
xppf_arms ppf_bias vga_base vss rppd w=4e-6 l=4.13e-6
vvga_collector vga_collector vss dc 0.5
vvga_emitter vga_emitter vss dc 0
xt01 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt02 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt03 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt04 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt05 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt06 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt07 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt08 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt09 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt10 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt11 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt12 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt13 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt14 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt15 vga_collector vga_base vga_emitter vss npn13G2 Nx=3
xt16 vga_collector vga_base vga_emitter vss npn13G2 Nx=3

* driver with its sum and output tanks
xdriver sum_p sum_n out_p out_n vb_drv driver_emitter driver
vdriver_emitter driver_emitter vss dc 0
vdriver_collector vdd driver_supply dc 0
lsum_p vdd sum_p_tap {lsum}
rsum_p sum_p_tap sum_p {6.2832*fc*lsum/quality}
lsum_n vdd sum_n_tap {lsum}
rsum_n sum_n_tap sum_n {6.2832*fc*lsum/quality}
csum_p sum_p vss 200f
csum_n sum_n vss 200f
lout_p driver_supply out_p_tap {lout}
rout_p out_p_tap out_p {6.2832*fc*lout/quality}
lout_n driver_supply out_n_tap {lout}
rout_n out_n_tap out_n {6.2832*fc*lout/quality}
rmixer out_p out_n 100
cmixer out_p out_n 60f
.ends loads

.control
op
let iref_pin_v = v(iref)
let iref_ua = 1e6*i(vpin)
let vga_current_ma = -1e3*i(v.xload.vvga_collector)
let driver_current_ma = 1e3*i(v.xload.vdriver_collector)
let vga_density_ua = 1e3*vga_current_ma/48
let driver_density_ua = 1e3*driver_current_ma/60
let base_current_ua = 1e6*(i(v.xload.vvga_emitter) + i(v.xload.vvga_collector) + i(v.xload.vdriver_emitter) - i(v.xload.vdriver_collector))
let line_v = v(xbias.xcore.line)
let line_open_v = v(xbias_open.line)
let gate_v = v(gate)
echo "iref_pin_v = $&iref_pin_v"
echo "iref_ua = $&iref_ua"
echo "vga_current_ma = $&vga_current_ma"
echo "vga_density_ua = $&vga_density_ua"
echo "driver_current_ma = $&driver_current_ma"
echo "driver_density_ua = $&driver_density_ua"
echo "base_current_ua = $&base_current_ua"
echo "line_v = $&line_v"
echo "line_open_v = $&line_open_v"
echo "gate_v = $&gate_v"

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
