* estimated wire loads of the vga, added to the schematic for runs before extraction
* (build/wired/vga.spice, written by denvmod/wired.py). rounded from signoff extract of the
* drawn vga at commit 5f3d590: capacitance between signal nets is kept, the rest is lumped to vss
cwire_col_a col_a vss 29f
cwire_col_b col_b vss 29f
cwire_col col_a col_b 4.7f
cwire_col_a_out_p col_a out_p 8f
cwire_col_a_out_n col_a out_n 8f
cwire_col_b_out_p col_b out_p 8.4f
cwire_col_b_out_n col_b out_n 8.4f
cwire_out_p out_p vss 28f
cwire_out_n out_n vss 28f
cwire_out out_p out_n 10.8f
cwire_in_p in_p vss 14f
cwire_in_n in_n vss 14f
cwire_in in_p in_n 16.8f
cwire_pos0 gate_pos0 vss 40f
cwire_neg0 gate_neg0 vss 62f
cwire_dump0 gate_dump0 vss 63f
cwire_pos1 gate_pos1 vss 75f
cwire_neg1 gate_neg1 vss 91f
cwire_dump1 gate_dump1 vss 94f
cwire_pos2 gate_pos2 vss 98f
cwire_neg2 gate_neg2 vss 129f
cwire_dump2 gate_dump2 vss 117f
