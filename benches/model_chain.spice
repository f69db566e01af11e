* both vgas, the driver and the loads of denvmod_core, the mixer load, the bias network and the
* steering buffers of the harness; a deck adds the vga inputs i_p i_n q_p q_n and keeps node
* names sum_p sum_n out_p out_n
.include cells/denvmod.spice

vdd vdd 0 {vdd}

* iref from a pmos mirror on vdd
iref_src mirror 0 100u
xmirror_in mirror mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xmirror_out iref mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xbias iref vb_vga vb_drv vdd 0 bias

* vgas
xvga_i i_p i_n sum_p sum_n col_ia col_ib i_pos0 i_pos1 i_pos2 i_neg0 i_neg1 i_neg2 i_dump0 i_dump1 i_dump2 sum_ct vdd 0 vga
xvga_q q_p q_n sum_p sum_n col_qa col_qb q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2 sum_ct vdd 0 vga

xloads sum_p sum_n sum_ct out_p out_n col_ia col_ib col_qa col_qb vdd 0 denvmod_loads

xdrv sum_p sum_n out_p out_n vb_drv vb_vga vdd 0 driver

* mixer lo port
rmixer out_p out_n 100
cmixer out_p out_n 60f

* steering pins from kit buffers with static inputs, state 0
xb_i_pos0 i_pos0 a_i_pos0 vdd 0 sg13g2_buf_2
xb_i_pos1 i_pos1 a_i_pos1 vdd 0 sg13g2_buf_2
xb_i_pos2 i_pos2 a_i_pos2 vdd 0 sg13g2_buf_2
xb_i_neg0 i_neg0 a_i_neg0 vdd 0 sg13g2_buf_2
xb_i_neg1 i_neg1 a_i_neg1 vdd 0 sg13g2_buf_2
xb_i_neg2 i_neg2 a_i_neg2 vdd 0 sg13g2_buf_2
xb_i_dump0 i_dump0 a_i_dump0 vdd 0 sg13g2_buf_2
xb_i_dump1 i_dump1 a_i_dump1 vdd 0 sg13g2_buf_2
xb_i_dump2 i_dump2 a_i_dump2 vdd 0 sg13g2_buf_2
xb_q_pos0 q_pos0 a_q_pos0 vdd 0 sg13g2_buf_2
xb_q_pos1 q_pos1 a_q_pos1 vdd 0 sg13g2_buf_2
xb_q_pos2 q_pos2 a_q_pos2 vdd 0 sg13g2_buf_2
xb_q_neg0 q_neg0 a_q_neg0 vdd 0 sg13g2_buf_2
xb_q_neg1 q_neg1 a_q_neg1 vdd 0 sg13g2_buf_2
xb_q_neg2 q_neg2 a_q_neg2 vdd 0 sg13g2_buf_2
xb_q_dump0 q_dump0 a_q_dump0 vdd 0 sg13g2_buf_2
xb_q_dump1 q_dump1 a_q_dump1 vdd 0 sg13g2_buf_2
xb_q_dump2 q_dump2 a_q_dump2 vdd 0 sg13g2_buf_2
va_i_pos0 a_i_pos0 0 {vdd}
va_i_pos1 a_i_pos1 0 {vdd}
va_i_pos2 a_i_pos2 0 {vdd}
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
va_q_dump0 a_q_dump0 0 {vdd}
va_q_dump1 a_q_dump1 0 {vdd}
va_q_dump2 a_q_dump2 0 {vdd}
