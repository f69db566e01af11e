denvmod model: ppf outputs into both vgas, state 0, from a 100 ohm lo source
.include benches/model_chain.spice

* lo source, 100 ohm differential, open-circuit voltage 1
vlo lo_src 0 dc 0 ac 1
rlo_p lo_src lo_p 50
rlo_n 0 lo_n 50

* input shunt inductor as in denvmod_core
lin_p lo_p lin_p1 0.375n
rin_p lin_p1 0 4.74
lin_n lo_n lin_n1 0.375n
rin_n lin_n1 0 4.74

xppf lo_p lo_n vb_vga i_p i_n q_p q_n 0 ppf

.option noopiter

.control
set wr_singlescale
set wr_vecnames
ac lin 3 24.0e9 24.25e9
let ppf_i = v(i_p) - v(i_n)
let ppf_q = v(q_p) - v(q_n)
let chain = 2 * (v(out_p) - v(out_n))
wrdata ppf.txt ppf_i ppf_q chain
.endc
.end
