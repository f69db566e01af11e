.subckt vga in_p in_n out_p out_n col_a col_b pos0 pos1 pos2 neg0 neg1 neg2 dump0 dump1 dump2 sink vdd vss
* sink takes the dump drains, so the sum tank carries the same dc current in every state

* transconductor a
* nx=3 at the mirror density of 100 uA an emitter, 300 uA each
xqa1 col_a in_p vss vss npn13G2 Nx=3
xqa2 col_a in_p vss vss npn13G2 Nx=3
xqa3 col_a in_p vss vss npn13G2 Nx=3
xqa4 col_a in_p vss vss npn13G2 Nx=3

* transconductor b
xqb1 col_b in_n vss vss npn13G2 Nx=3
xqb2 col_b in_n vss vss npn13G2 Nx=3
xqb3 col_b in_n vss vss npn13G2 Nx=3
xqb4 col_b in_n vss vss npn13G2 Nx=3

* cascodes a, group 0
* 92 uA a unit in 4 um (23 uA/um). nmos_lv.csv ss -40 C, vgs 0.75 V row gives 25.5 uA/um, so the
* collector stays above 0.39 V at 1.14 V. tt 27 C, vgs 0.65 V row: gm/id 9.5 /V, ft 21 GHz
xma_pos1 out_p gate_pos0 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg1 out_n gate_neg0 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump1 sink gate_dump0 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2

* cascodes a, group 1
xma_pos2 out_p gate_pos1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg2 out_n gate_neg1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump2 sink gate_dump1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_pos3 out_p gate_pos1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg3 out_n gate_neg1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump3 sink gate_dump1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_pos4 out_p gate_pos1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg4 out_n gate_neg1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump4 sink gate_dump1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_pos5 out_p gate_pos1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg5 out_n gate_neg1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump5 sink gate_dump1 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2

* cascodes a, group 2
xma_pos6 out_p gate_pos2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg6 out_n gate_neg2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump6 sink gate_dump2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_pos7 out_p gate_pos2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg7 out_n gate_neg2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump7 sink gate_dump2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_pos8 out_p gate_pos2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg8 out_n gate_neg2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump8 sink gate_dump2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_pos9 out_p gate_pos2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg9 out_n gate_neg2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump9 sink gate_dump2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_pos10 out_p gate_pos2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg10 out_n gate_neg2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump10 sink gate_dump2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_pos11 out_p gate_pos2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg11 out_n gate_neg2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump11 sink gate_dump2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_pos12 out_p gate_pos2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg12 out_n gate_neg2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump12 sink gate_dump2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_pos13 out_p gate_pos2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_neg13 out_n gate_neg2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xma_dump13 sink gate_dump2 col_a vss sg13_lv_nmos w=4u l=0.13u ng=2

* cascodes b, group 0
xmb_pos1 out_n gate_pos0 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg1 out_p gate_neg0 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump1 sink gate_dump0 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2

* cascodes b, group 1
xmb_pos2 out_n gate_pos1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg2 out_p gate_neg1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump2 sink gate_dump1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_pos3 out_n gate_pos1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg3 out_p gate_neg1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump3 sink gate_dump1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_pos4 out_n gate_pos1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg4 out_p gate_neg1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump4 sink gate_dump1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_pos5 out_n gate_pos1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg5 out_p gate_neg1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump5 sink gate_dump1 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2

* cascodes b, group 2
xmb_pos6 out_n gate_pos2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg6 out_p gate_neg2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump6 sink gate_dump2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_pos7 out_n gate_pos2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg7 out_p gate_neg2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump7 sink gate_dump2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_pos8 out_n gate_pos2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg8 out_p gate_neg2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump8 sink gate_dump2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_pos9 out_n gate_pos2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg9 out_p gate_neg2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump9 sink gate_dump2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_pos10 out_n gate_pos2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg10 out_p gate_neg2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump10 sink gate_dump2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_pos11 out_n gate_pos2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg11 out_p gate_neg2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump11 sink gate_dump2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_pos12 out_n gate_pos2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg12 out_p gate_neg2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump12 sink gate_dump2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_pos13 out_n gate_pos2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_neg13 out_p gate_neg2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb_dump13 sink gate_dump2 col_b vss sg13_lv_nmos w=4u l=0.13u ng=2

* output load replicas
* a dumped unit leaves each output with one conducting cascode drain fewer, and the lost gate-drain
* overlap retunes the tanks (vga_block at typical without replicas: +5 against +13 was 12.5 deg off).
* each unit carries a replica on each output, drain on the output, gate and source on its dump line,
* whose overlap switches with the dump line. both steps are the same gate-drain overlap at the same
* bias, so they track over the corners. 5.9 um keeps every weight phase of vga_block within 0.5 deg at
* typical.
xma_load1 out_p gate_dump0 gate_dump0 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load2 out_p gate_dump1 gate_dump1 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load3 out_p gate_dump1 gate_dump1 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load4 out_p gate_dump1 gate_dump1 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load5 out_p gate_dump1 gate_dump1 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load6 out_p gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load7 out_p gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load8 out_p gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load9 out_p gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load10 out_p gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load11 out_p gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load12 out_p gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xma_load13 out_p gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load1 out_n gate_dump0 gate_dump0 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load2 out_n gate_dump1 gate_dump1 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load3 out_n gate_dump1 gate_dump1 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load4 out_n gate_dump1 gate_dump1 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load5 out_n gate_dump1 gate_dump1 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load6 out_n gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load7 out_n gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load8 out_n gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load9 out_n gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load10 out_n gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load11 out_n gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load12 out_n gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xmb_load13 out_n gate_dump2 gate_dump2 vss sg13_lv_nmos w=5.9u l=0.13u ng=2

* line drivers
* sized from line_driver.csv: r x c at most 0.09 ns at slow_cold on every line. no decoupling is added
* because the a and b cascodes on one line carry opposite lo signals, so the line is a virtual ground.
xn1_pos0 mid_pos0 pos0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1_pos0 mid_pos0 pos0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2_pos0 gate_pos0 mid_pos0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2_pos0 gate_pos0 mid_pos0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1_neg0 mid_neg0 neg0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1_neg0 mid_neg0 neg0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2_neg0 gate_neg0 mid_neg0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2_neg0 gate_neg0 mid_neg0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1_dump0 mid_dump0 dump0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1_dump0 mid_dump0 dump0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2_dump0 gate_dump0 mid_dump0 vss vss sg13_lv_nmos w=1u l=0.13u
xp2_dump0 gate_dump0 mid_dump0 vdd vdd sg13_lv_pmos w=2u l=0.13u

xn1_pos1 mid_pos1 pos1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1_pos1 mid_pos1 pos1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2_pos1 gate_pos1 mid_pos1 vss vss sg13_lv_nmos w=1u l=0.13u
xp2_pos1 gate_pos1 mid_pos1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1_neg1 mid_neg1 neg1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1_neg1 mid_neg1 neg1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2_neg1 gate_neg1 mid_neg1 vss vss sg13_lv_nmos w=1u l=0.13u
xp2_neg1 gate_neg1 mid_neg1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1_dump1 mid_dump1 dump1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_dump1 mid_dump1 dump1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2_dump1 gate_dump1 mid_dump1 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_dump1 gate_dump1 mid_dump1 vdd vdd sg13_lv_pmos w=4u l=0.13u

xn1_pos2 mid_pos2 pos2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_pos2 mid_pos2 pos2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2_pos2 gate_pos2 mid_pos2 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_pos2 gate_pos2 mid_pos2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xn1_neg2 mid_neg2 neg2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_neg2 mid_neg2 neg2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2_neg2 gate_neg2 mid_neg2 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_neg2 gate_neg2 mid_neg2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xn1_dump2 mid_dump2 dump2 vss vss sg13_lv_nmos w=1u l=0.13u
xp1_dump2 mid_dump2 dump2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2_dump2 gate_dump2 mid_dump2 vss vss sg13_lv_nmos w=4u l=0.13u
xp2_dump2 gate_dump2 mid_dump2 vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends vga
