* estimated wire loads of the vga, added to the schematic for runs before extraction
* (build/wired/vga.spice, written by denvmod/wired.py)
cwire_col_a col_a vss 4f
cwire_col_b col_b vss 4f
cwire_pos0 gate_pos0 vss 2f
cwire_neg0 gate_neg0 vss 2f
cwire_dump0 gate_dump0 vss 2f
cwire_pos1 gate_pos1 vss 4f
cwire_neg1 gate_neg1 vss 4f
cwire_dump1 gate_dump1 vss 4f
cwire_pos2 gate_pos2 vss 6f
cwire_neg2 gate_neg2 vss 6f
cwire_dump2 gate_dump2 vss 6f
cwire_out_p out_p vss 8f
cwire_out_n out_n vss 8f
