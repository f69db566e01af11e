.subckt denvmod lo_p lo_n out_p out_n iref
+ i_pos0 i_pos1 i_pos2 i_neg0 i_neg1 i_neg2 i_dump0 i_dump1 i_dump2
+ q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2
+ vdd vss
xcore lo_p lo_n out_p out_n vb_vga vb_drv
+ i_pos0 i_pos1 i_pos2 i_neg0 i_neg1 i_neg2 i_dump0 i_dump1 i_dump2
+ q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2
+ vdd vss denvmod_core
xbias iref vb_vga vb_drv vdd vss bias
.ends denvmod

* everything but the bias network, so that a bench can open the bias loop on the real loads
.subckt denvmod_core lo_p lo_n out_p out_n vb_vga vb_drv
+ i_pos0 i_pos1 i_pos2 i_neg0 i_neg1 i_neg2 i_dump0 i_dump1 i_dump2
+ q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2
+ vdd vss

* input shunt inductor, centre tap to vss
* 0.75 nH differential, the best worst-corner s11 of a 0.6 to 1.0 nH sweep of the ppf block bench, q = 12
lin_p lo_p lin_p1 0.375n
rin_p lin_p1 vss 4.74
lin_n lo_n lin_n1 0.375n
rin_n lin_n1 vss 4.74

xppf lo_p lo_n vb_vga i_p i_n q_p q_n vss ppf

xvga_i i_p i_n sum_p sum_n col_ia col_ib i_pos0 i_pos1 i_pos2 i_neg0 i_neg1 i_neg2 i_dump0 i_dump1 i_dump2 sum_ct vdd vss vga
xvga_q q_p q_n sum_p sum_n col_qa col_qb q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2 sum_ct vdd vss vga

xloads sum_p sum_n sum_ct out_p out_n col_ia col_ib col_qa col_qb vdd vss denvmod_loads

xdrv sum_p sum_n out_p out_n vb_drv vb_vga vdd vss driver
.ends denvmod_core

* coils, tanks and wire loads of denvmod_core, also the load of the model's block decks
.subckt denvmod_loads sum_p sum_n sum_ct out_p out_n col_ia col_ib col_qa col_qb vdd vss

* collector resonators, q = 12
* the cascode sources load each collector with about 145 fF, a pole near 12.5 GHz that cost
* 6.7 dB at 24 GHz. col_a and col_b swing in antiphase at one dc level, so a coil between them
* carries only the difference of the a and b currents (0.11 mA at most in 10 mismatch samples).
* 420 pH with 72 pH sum coils, from a state-0 sweep of both on the extracted vga (380 to 600 pH,
* 70 to 78 pH): 2.4 dB at slow_hot and 7.0 dB at typical, within 0.1 dB of the best slow_hot
* point (71 pH), which gave 0.4 dB less at typical.
lcol_ia col_ia lcol_i1 210p
rcol_i lcol_i1 lcol_i2 5.305
lcol_ib lcol_i2 col_ib 210p
lcol_qa col_qa lcol_q1 210p
rcol_q lcol_q1 lcol_q2 5.305
lcol_qb lcol_q2 col_qb 210p

* sum tank, centre tap fed through a damping resistor
* ls tuned with the collector coils on the extracted vga, ld from a sweep of the whole circuit at
* typical with the neutralised driver (125 to 155 pH), q = 12. 10 ohm damps the common mode
* (driver block bench) and drops 48 mV at typical, the whole current of both vgas in every state.
* the driver's limiter loads each base with its detector, and 72 pH then gave a least gain of
* 2.98 dB at slow_hot and 11.44 dB at fast_cold. 69.5 pH gives 3.24 and 9.96 dB (states bench;
* 69 and 69.5 pH run at every corner, 70.5 pH at three).
ls_p sum_p ls_p1 69.5p
rs_p ls_p1 sum_ct 0.878
ls_n sum_n ls_n1 69.5p
rs_n ls_n1 sum_ct 0.878
rs_ct sum_ct vdd 10

* driver tank, q = 12
ld_p out_p ld_p1 145p
rd_p ld_p1 vdd 1.83
ld_n out_n ld_n1 145p
rd_n ld_n1 vdd 1.83

* wire loads
cw_sum_p sum_p vss 10f
cw_sum_n sum_n vss 10f
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f
.ends denvmod_loads
