driver gain, compression and common-mode damping

.param fc=24.125e9 quality=12
.param lsum=125p lout=222p
.param tap=10

vsupply vdd 0 {vdd}

* bias network fed from a pmos mirror on vdd
iset mirror 0 dc 100u
xmirror_in mirror mirror vdd vdd sg13_lv_pmos w=10u l=1u
xmirror_out iref mirror vdd vdd sg13_lv_pmos w=10u l=1u
xbias iref vb_vga vb_drv vdd 0 bias

* sum tanks on a damped centre tap, with the vga collector load
rtap vdd tap {tap}
lsum_p tap sum_p_coil {lsum}
rsum_p sum_p_coil sum_p {6.2832*fc*lsum/quality}
lsum_n tap sum_n_coil {lsum}
rsum_n sum_n_coil sum_n {6.2832*fc*lsum/quality}
cvga_p sum_p 0 200f
cvga_n sum_n 0 200f

* lo drive as vga output current, and a common-mode kick
iin_p 0 sum_p dc 0 ac 0.5 sin(0 0 {fc} 0 0 0)
iin_n 0 sum_n dc 0 ac -0.5 sin(0 0 {fc} 0 0 180)
ikick_p 0 sum_p dc 0 pulse(0 0 10p 2p 2p 6p 1)
ikick_n 0 sum_n dc 0 pulse(0 0 10p 2p 2p 6p 1)

xdriver sum_p sum_n out_p out_n vb_drv vb_vga vdd 0 driver

* output tanks and mixer lo port
lout_p vdd out_p_coil {lout}
rout_p out_p_coil out_p {6.2832*fc*lout/quality}
lout_n vdd out_n_coil {lout}
rout_n out_n_coil out_n {6.2832*fc*lout/quality}
rmixer out_p out_n 100
cmixer out_p out_n 60f

.control
let f0 = 24.125e9
let period = 1/f0
let w0 = 2*pi*f0
op
let collector_ma = 1e3*(@q.xdriver.xq_p1.qnpn13g2[ic] + @q.xdriver.xq_p2.qnpn13g2[ic] + @q.xdriver.xq_p3.qnpn13g2[ic])
echo "driver_side_ma = $&collector_ma"

* small-signal gain
ac lin 3 24.0e9 24.25e9
let gain = (v(out_p) - v(out_n))/(v(sum_p) - v(sum_n))
let transimpedance = abs(v(out_p) - v(out_n))
let gain_db_low = db(gain[0])
let gain_db = db(gain[1])
let gain_db_high = db(gain[2])
let zt = transimpedance[1]
echo "gain_db = $&gain_db"
echo "gain_db_24g0 = $&gain_db_low"
echo "gain_db_24g25 = $&gain_db_high"

* drive for -9 dBm in 100 ohm at small-signal gain
let out_peak = sqrt(2*100*1e-3*10^(-0.9))
let drive = out_peak/zt
let drive_ua = 1e6*drive
echo "drive_ua = $&drive_ua"
set drive = $&drive
let start = 3e-9 - 24/f0
set start = $&start

* fundamental over 24 whole cycles after 2 ns of settling
foreach scale 0.05 1
  let amp = $scale*$drive/2
  alter @iin_p[sin] = [ 0 $&amp 24.125e9 0 0 0 ]
  alter @iin_n[sin] = [ 0 $&amp 24.125e9 0 0 180 ]
  tran 0.5p 3n $start 1p
  linearize v(out_p) v(out_n)
  let vo = v(out_p) - v(out_n)
  let phase = 2*pi*24.125e9*time
  let re = 2*mean(vo*cos(phase))
  let im = 2*mean(vo*sin(phase))
  let fund = db(sqrt(re^2 + im^2)/($scale*$drive))
  set fund_$scale = $&fund
end
let gain_drop_db = $fund_0.05 - $fund_1
echo "gain_drop_db = $&gain_drop_db"

* common-mode ring after a small kick, lo off, against the tap resistor
* the slope of the output common mode is measured to keep the slow bias settling out of the ring
alter @iin_p[sin] = [ 0 0 24.125e9 0 0 0 ]
alter @iin_n[sin] = [ 0 0 24.125e9 0 0 180 ]
alter @ikick_p[pulse] = [ 0 20e-6 10e-12 2e-12 2e-12 6e-12 1 ]
alter @ikick_n[pulse] = [ 0 20e-6 10e-12 2e-12 2e-12 6e-12 1 ]
foreach resistance 1m 5 10 20
  alter rtap resistance = $resistance
  tran 0.25p 0.7n 0 0.5p
  let common = (v(out_p) + v(out_n))/2
  let slope = deriv(common)
  meas tran early pp slope from=0.1n to=0.3n
  meas tran late pp slope from=0.4n to=0.6n
  let decay = db(early/late)/0.3
  echo "cm_decay_db_per_ns_tap_$resistance = $&decay"
end
.endc
.end
