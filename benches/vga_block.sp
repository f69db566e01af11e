vga block: signed weight gain and phase at 24.125 GHz, headroom, steering edge

* ltank resonates both vgas, their estimated wire loads and the driver input near ftest. 104 pH
* lies between the 100 and 105 pH points of a sweep at typical, which gave 13.4 and 14.4 dB.
.param ftest = 24.125e9
.param ltank = 104p
.param rtank = {6.2831853*ftest*ltank/12}
.param rsource = 75
.param lcol = 420p
.param rcol = {6.2831853*ftest*lcol/12}

vsupply vdd 0 {vdd}

* base bias at the mirror density
iref vdd bias 100u
xqref bias bias 0 0 npn13G2 Nx=1
cbias bias 0 10n

* lo drive
vlo_p lo_p bias dc 0 ac 0.5
vlo_n lo_n bias dc 0 ac 0.5 180
rlo_p lo_p in_p {rsource}
rlo_n lo_n in_n {rsource}

* vga under test
vcore vdd vdd_core 0
x1 in_p in_n sum_p sum_n col1_a col1_b s_pos0 s_pos1 s_pos2 s_neg0 s_neg1 s_neg2 s_dump0 s_dump1 s_dump2 vdd_tank vdd_core 0 vga

* second vga sharing the tanks, dumping
* its dump current is taken out of vtank again by vquiet, so vga_current_ma stays that of x1
rquiet_p bias quiet_p {rsource}
rquiet_n bias quiet_n {rsource}
vquiet vdd_tank quiet_sink 0
x2 quiet_p quiet_n sum_p sum_n col2_a col2_b q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2 quiet_sink vdd 0 vga

* collector resonators
lcol1 col1_a col1_m {lcol}
rcol1 col1_m col1_b {rcol}
lcol2 col2_a col2_m {lcol}
rcol2 col2_m col2_b {rcol}

* collector probe, ac only during its own run
iprobe_a 0 col1_a dc 0 ac 0
iprobe_b 0 col1_b dc 0 ac 0 180

* tanks on their centre tap, which takes the dump current, and driver input
vtank vdd vdd_tank 0
ltank_p vdd_tank tank_p {ltank}
rtank_p tank_p sum_p {rtank}
ltank_n vdd_tank tank_n {ltank}
rtank_n tank_n sum_n {rtank}
cdriver_p sum_p 0 60f
cdriver_n sum_n 0 60f

* steering buffers
xbuf_pos0 s_pos0 a_pos0 vdd 0 sg13g2_buf_2
xbuf_pos1 s_pos1 a_pos1 vdd 0 sg13g2_buf_2
xbuf_pos2 s_pos2 a_pos2 vdd 0 sg13g2_buf_2
xbuf_neg0 s_neg0 a_neg0 vdd 0 sg13g2_buf_2
xbuf_neg1 s_neg1 a_neg1 vdd 0 sg13g2_buf_2
xbuf_neg2 s_neg2 a_neg2 vdd 0 sg13g2_buf_2
xbuf_dump0 s_dump0 a_dump0 vdd 0 sg13g2_buf_2
xbuf_dump1 s_dump1 a_dump1 vdd 0 sg13g2_buf_2
xbuf_dump2 s_dump2 a_dump2 vdd 0 sg13g2_buf_2
vpos0 a_pos0 0 dc {vdd}
vpos1 a_pos1 0 dc {vdd}
vpos2 a_pos2 0 dc {vdd} pulse(0 {vdd} 100p 20p 20p 1 2)
vneg0 a_neg0 0 dc 0
vneg1 a_neg1 0 dc 0
vneg2 a_neg2 0 dc 0
vdump0 a_dump0 0 dc 0
vdump1 a_dump1 0 dc 0
vdump2 a_dump2 0 dc 0

xqbuf_pos0 q_pos0 0 vdd 0 sg13g2_buf_2
xqbuf_pos1 q_pos1 0 vdd 0 sg13g2_buf_2
xqbuf_pos2 q_pos2 0 vdd 0 sg13g2_buf_2
xqbuf_neg0 q_neg0 0 vdd 0 sg13g2_buf_2
xqbuf_neg1 q_neg1 0 vdd 0 sg13g2_buf_2
xqbuf_neg2 q_neg2 0 vdd 0 sg13g2_buf_2
xqbuf_dump0 q_dump0 vdd vdd 0 sg13g2_buf_2
xqbuf_dump1 q_dump1 vdd vdd 0 sg13g2_buf_2
xqbuf_dump2 q_dump2 vdd vdd 0 sg13g2_buf_2

.control
op
let high = v(vdd)
let tail = (i(vcore) + i(vtank) - i(vquiet)) * 1e3
echo "vga_current_ma = $&tail"
set analysis = $curplot
setplot new
set keep = $curplot
let high = {$analysis}.high

* group levels of each signed weight
compose pos0 values 1 0 1 1 0 0 0 0 0
compose pos1 values 1 1 0 1 0 0 0 0 0
compose pos2 values 1 1 1 0 0 0 0 0 0
compose neg0 values 0 0 0 0 0 1 1 0 1
compose neg1 values 0 0 0 0 0 1 0 1 1
compose neg2 values 0 0 0 0 0 0 1 1 1
let weight = pos0 + 4 * pos1 + 8 * pos2 - neg0 - 4 * neg1 - 8 * neg2
let gain_re = vector(9)
let gain_im = vector(9)
let vce_least = 10

let k = 0
while k < 9
  let level = pos0[k] * high
  alter vpos0 dc = $&level
  let level = pos1[k] * high
  alter vpos1 dc = $&level
  let level = pos2[k] * high
  alter vpos2 dc = $&level
  let level = neg0[k] * high
  alter vneg0 dc = $&level
  let level = neg1[k] * high
  alter vneg1 dc = $&level
  let level = neg2[k] * high
  alter vneg2 dc = $&level
  let level = (1 - pos0[k] - neg0[k]) * high
  alter vdump0 dc = $&level
  let level = (1 - pos1[k] - neg1[k]) * high
  alter vdump1 dc = $&level
  let level = (1 - pos2[k] - neg2[k]) * high
  alter vdump2 dc = $&level

  op
  let vce = v(col1_a)
  if v(col1_b) < vce
    let vce = v(col1_b)
  end
  if v(col2_a) < vce
    let vce = v(col2_a)
  end
  if v(col2_b) < vce
    let vce = v(col2_b)
  end
  set analysis = $curplot
  setplot $keep
  let vce = {$analysis}.vce
  if vce < vce_least
    let vce_least = vce
  end
  destroy $analysis

  ac lin 1 24.125e9 24.125e9
  let gain = (v(sum_p) - v(sum_n)) / (v(in_p) - v(in_n))
  set analysis = $curplot
  setplot $keep
  let gain_re[k] = real({$analysis}.gain)
  let gain_im[k] = imag({$analysis}.gain)
  destroy $analysis
  let k = k + 1
end

* gain, phase and deviation from the +13 phase
let gain = gain_re + j(1) * gain_im
let gain_db = db(gain)
let phase_deg = cph(gain) * 180 / pi
let reference = phase_deg[0]
let worst_dev = 0
let worst_lin = 0
let k = 0
while k < 9
  set name = p
  if weight[k] < 0
    set name = m
  end
  if weight[k] = 0
    set name = z
  end
  let magnitude = abs(weight[k])
  set label = "{$name}$&magnitude"
  let value = gain_db[k]
  echo "gain_db_$label = $&value"
  if weight[k] <> 0
    let value = phase_deg[k]
    echo "phase_deg_$label = $&value"
    let value = phase_deg[k] - reference
    if weight[k] < 0
      let value = value - 180
    end
    let value = value - 360 * floor((value + 180) / 360)
    echo "phase_dev_deg_$label = $&value"
    if abs(value) > worst_dev
      let worst_dev = abs(value)
    end
  end
  let error = abs(gain[k] / gain[0] - weight[k] / 13) * 100
  if error > worst_lin
    let worst_lin = error
  end
  let k = k + 1
end
echo "phase_dev_max_deg = $&worst_dev"
echo "linearity_err_pct = $&worst_lin"
echo "vce_min_v = $&vce_least"

* collector node impedance with its resonator, lo off
alter vlo_p acmag = 0
alter vlo_n acmag = 0
alter @iprobe_a[acmag] = 1
alter @iprobe_b[acmag] = 1
ac lin 1 24.125e9 24.125e9
let impedance = abs(v(col1_a) - v(col1_b)) / 2
let angle = cph(v(col1_a) - v(col1_b)) * 180 / pi
echo "collector_z_ohm = $&impedance"
echo "collector_phase_deg = $&angle"
setplot $keep
alter @iprobe_a[acmag] = 0
alter @iprobe_b[acmag] = 0

* steering edge, group 8 line rising while the neg line holds
alter vpos0 dc = 0
alter vpos1 dc = 0
alter vpos2 dc = 0
alter vneg0 dc = 0
alter vneg1 dc = 0
alter vneg2 dc = $&high
alter vdump0 dc = $&high
alter vdump1 dc = $&high
alter vdump2 dc = 0
save v(x1.gate_pos2) v(a_pos2)
let level = 0.1 * high
set low_level = "$&level"
let level = 0.5 * high
set mid_level = "$&level"
let level = 0.9 * high
set high_level = "$&level"
tran 2p 1500p
meas tran line_rise_ns trig v(x1.gate_pos2) val=$low_level rise=1 targ v(x1.gate_pos2) val=$high_level rise=1
meas tran line_delay_ns trig v(a_pos2) val=$mid_level rise=1 targ v(x1.gate_pos2) val=$mid_level rise=1
let value = line_rise_ns * 1e9
echo "line_rise_ns = $&value"
let value = line_delay_ns * 1e9
echo "line_delay_ns = $&value"
.endc

.end
