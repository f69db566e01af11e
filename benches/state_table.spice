* state table of the states and sweep benches, read inside their .control block. one line a pin,
* 1 = high in state k (bit 0 = 1-unit group)
setplot const
compose on_i_pos0 values 1 0 1 1 0 0 0 0 0 0 0 0 0 1 1 0
compose on_i_pos1 values 1 1 0 1 0 0 0 0 0 0 0 0 0 1 0 1
compose on_i_pos2 values 1 1 1 0 0 0 0 0 0 0 0 0 0 0 1 1
compose on_i_neg0 values 0 0 0 0 0 1 1 0 1 0 1 1 0 0 0 0
compose on_i_neg1 values 0 0 0 0 0 1 0 1 1 1 0 1 0 0 0 0
compose on_i_neg2 values 0 0 0 0 0 0 1 1 1 1 1 0 0 0 0 0
compose on_i_dump0 values 0 1 0 0 1 0 0 1 0 1 0 0 1 0 0 1
compose on_i_dump1 values 0 0 1 0 1 0 1 0 0 0 1 0 1 0 1 0
compose on_i_dump2 values 0 0 0 1 1 1 0 0 0 0 0 1 1 1 0 0
compose on_q_pos0 values 0 1 1 0 1 0 1 1 0 0 0 0 0 0 0 0
compose on_q_pos1 values 0 1 0 1 1 1 0 1 0 0 0 0 0 0 0 0
compose on_q_pos2 values 0 0 1 1 1 1 1 0 0 0 0 0 0 0 0 0
compose on_q_neg0 values 0 0 0 0 0 0 0 0 0 1 1 0 1 0 1 1
compose on_q_neg1 values 0 0 0 0 0 0 0 0 0 1 0 1 1 1 0 1
compose on_q_neg2 values 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 0
compose on_q_dump0 values 1 0 0 1 0 1 0 0 1 0 0 1 0 1 0 0
compose on_q_dump1 values 1 0 1 0 0 0 1 0 1 0 1 0 0 0 1 0
compose on_q_dump2 values 1 1 0 0 0 0 0 1 1 1 0 0 0 0 0 1
