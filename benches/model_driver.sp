denvmod model: driver from the sum tank to the mixer lo port, state 0
.include benches/model_chain.spice

* vga bases on their ppf bias with the lo and the bases quiet, the sum tank driven by a current
vlo_p lo_p 0 0
vlo_n lo_n 0 0
xppf lo_p lo_n vb_vga i_p i_n q_p q_n 0 ppf
isum_p 0 sum_p dc 0 ac 0.5
isum_n 0 sum_n dc 0 ac 0.5 180

.option noopiter

.control
set wr_singlescale
set wr_vecnames
ac lin 3 24.0e9 24.25e9
let driver = (v(out_p) - v(out_n)) / (v(sum_p) - v(sum_n))
wrdata driver.txt driver
.endc
.end
