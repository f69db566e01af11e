vga weights: phase of the signed weights 5, 9, 12 and 13 against +13 at 24.125 GHz

* load as in vga_block: both vgas on the sum tanks with the driver input, collector resonators,
* tank values of vga_block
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

* vga under test and the second vga, dumping
x1 in_p in_n sum_p sum_n col1_a col1_b s_pos0 s_pos1 s_pos2 s_neg0 s_neg1 s_neg2 s_dump0 s_dump1 s_dump2 sum_ct vdd 0 vga
rquiet_p bias quiet_p {rsource}
rquiet_n bias quiet_n {rsource}
x2 quiet_p quiet_n sum_p sum_n col2_a col2_b q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2 sum_ct vdd 0 vga

* collector resonators
lcol1 col1_a col1_m {lcol}
rcol1 col1_m col1_b {rcol}
lcol2 col2_a col2_m {lcol}
rcol2 col2_m col2_b {rcol}

* sum tanks on their centre tap, which takes the dump current, and driver input
vtank vdd sum_ct 0
ltank_p sum_ct tank_p {ltank}
rtank_p tank_p sum_p {rtank}
ltank_n sum_ct tank_n {ltank}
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
vpos0 a_pos0 0 dc 0
vpos1 a_pos1 0 dc 0
vpos2 a_pos2 0 dc 0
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
set num_threads=1
op
let high = v(vdd)
set analysis = $curplot
setplot new
set keep = $curplot
let high = {$analysis}.high

* group levels of +13, +12, +9, +5, -5, -9, -12, -13
compose pos0 values 1 0 1 1 0 0 0 0
compose pos1 values 1 1 0 1 0 0 0 0
compose pos2 values 1 1 1 0 0 0 0 0
compose neg0 values 0 0 0 0 1 1 0 1
compose neg1 values 0 0 0 0 1 0 1 1
compose neg2 values 0 0 0 0 0 1 1 1
compose label values 13 12 9 5 5 9 12 13

let k = 0
while k < 8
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
  ac lin 1 24.125e9 24.125e9
  let phase = cph((v(sum_p) - v(sum_n)) / (v(in_p) - v(in_n))) * 180 / pi
  set analysis = $curplot
  setplot $keep
  let value = {$analysis}.phase
  destroy $analysis
  set sign = p
  if k > 3
    set sign = m
  end
  let magnitude = label[k]
  echo "phase_deg_$sign$&magnitude = $&value"
  let k = k + 1
end
.endc

.end
