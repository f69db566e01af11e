denvmod powerup: bias settling after a supply ramp with the steering pins in the reset state and the lo off, then one lo window at fine trapezoidal steps
.include benches/macro.spice
.include benches/pin_buffers.spice

* the dc value sets the operating point, the ramp drives the transients
vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})
.csparam supply_v = {vdd}

* buffer inputs of state 0, the state that reset sets, ramped with vdd as the logic's
* outputs would be while rst_n is asserted. the gate-level logic at transistor level made the
* 2 ps run 3.4 times longer and holds its outputs still here.
va_i_pos0 a_i_pos0 0 dc {vdd} pwl(0 0 1n {vdd})
va_i_pos1 a_i_pos1 0 dc {vdd} pwl(0 0 1n {vdd})
va_i_pos2 a_i_pos2 0 dc {vdd} pwl(0 0 1n {vdd})
va_i_neg0 a_i_neg0 0 0
va_i_neg1 a_i_neg1 0 0
va_i_neg2 a_i_neg2 0 0
va_i_dump0 a_i_dump0 0 0
va_i_dump1 a_i_dump1 0 0
va_i_dump2 a_i_dump2 0 0
va_q_pos0 a_q_pos0 0 0
va_q_pos1 a_q_pos1 0 0
va_q_pos2 a_q_pos2 0 0
va_q_neg0 a_q_neg0 0 0
va_q_neg1 a_q_neg1 0 0
va_q_neg2 a_q_neg2 0 0
va_q_dump0 a_q_dump0 0 dc {vdd} pwl(0 0 1n {vdd})
va_q_dump1 a_q_dump1 0 dc {vdd} pwl(0 0 1n {vdd})
va_q_dump2 a_q_dump2 0 dc {vdd} pwl(0 0 1n {vdd})

* gear at 4 ps damps the q = 12 tanks, and a level is only trusted at trapezoidal steps of at most 2 ps.
* klu takes a tenth off the cpu time of the 2 ps run.
.option method=trap klu

* lo port and mixer load, lo off until altered
vlo lo_p lo_drive dc 0 ac 1 portnum 1 z0 100
vdrive lo_drive lo_n dc 0 sin(0 0 24.125e9)
vout out_p out_n dc 0 ac 0 portnum 2 z0 100
cmixer out_p out_n 60f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point that the power-up must reach
op
let supply_op = -1e3 * i(vdd)
let line_op = v(xdut.xbias.xcore.line)
let vb_drv_op = v(xdut.vb_drv)
let vb_vga_op = v(xdut.vb_vga)
let iref_op = v(iref)
echo "supply_op_ma = $&supply_op"
echo "line_op_v = $&line_op"
echo "vb_drv_op_v = $&vb_drv_op"
echo "vb_vga_op_v = $&vb_vga_op"
echo "iref_op_v = $&iref_op"

* compression drive from the small-signal gain
sp lin 3 24.0e9 24.25e9 0
let gain_ss = db(s_2_1[1])
let pin_dbm = -9 - gain_ss
let drive = sqrt(8 * 100 * 1e-3 * 10^(pin_dbm / 10))
set drive_v = "$&drive"
echo "gain_ss_db = $&gain_ss"
echo "lo_amplitude_v = $drive_v"

* the reference mirror ramps with vdd, so iref arrives with the supply
alter @vref_supply[pwl] = [ 0 0 1e-9 $&supply_v ]

* bias settling with the lo off, every node at 0 V, at the startup bench's gear steps
option method=gear
save vdd#branch xdut.xbias.xcore.line xdut.vb_drv xdut.vb_vga iref
tran 1n 1u uic
let supply_ma = -1e3 * i(vdd)
let line_v = v(xdut.xbias.xcore.line)
let vb_drv_v = v(xdut.vb_drv)
let vb_vga_v = v(xdut.vb_vga)
let iref_v = v(iref)
wrdata bias.txt supply_ma line_v vb_drv_v vb_vga_v iref_v

* lo window after the same ramp
* ngspice resumes a stopped transient with the step limit it began with, so the coarse run cannot
* go on at 2 ps. the ramp is run again at 2 ps with the lo sine delayed to lo_on, which the post
* checks against the settling time of the coarse run, and only the window is kept. no breakpoint
* falls after the sine's start, so the windows that are read stay at second order.
option method=trap
let lo_on = 150e-9
let lo_on_ns = lo_on * 1e9
let stop = lo_on + 8e-9
echo "lo_on_ns = $&lo_on_ns"
alter @vdrive[sin] = [ 0 $drive_v 24.125e9 $&lo_on ]
save out_p out_n vdd#branch
tran 2p $&stop $&lo_on 2p uic
let out_diff = v(out_p) - v(out_n)
let supply_ma = -1e3 * i(vdd)
wrdata window.txt out_diff supply_ma

* the compress bench's level, from the operating point at the same steps
alter @vdd[pwl] = [ 0 $&supply_v 1e-9 $&supply_v ]
alter @vref_supply[pwl] = [ 0 $&supply_v 1e-9 $&supply_v ]
foreach pin i_pos0 i_pos1 i_pos2 q_dump0 q_dump1 q_dump2
  alter @va_{$pin}[pwl] = [ 0 $&supply_v 1e-9 $&supply_v ]
end
alter @vdrive[sin] = [ 0 $drive_v 24.125e9 0 ]
save out_p out_n
tran 2p 8n 0 2p
let out_diff = v(out_p) - v(out_n)
wrdata reference.txt out_diff
.endc
.end
