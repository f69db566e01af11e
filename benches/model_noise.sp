denvmod model: output noise of the whole chain in state 0
.include benches/harness.spice

* lo source and mixer lo port, both noiseless, so only the circuit's own noise reaches the output
vlo lo_src 0 dc 0 ac 1
rlo_p lo_src lo_p 50 noisy=0
rlo_n 0 lo_n 50 noisy=0
rmixer out_p out_n 100 noisy=0
cmixer out_p out_n 60f

* klu breaks .noise
.options sparse
.option noopiter

.control
set wr_singlescale
set wr_vecnames
noise v(out_p, out_n) vlo lin 3 24.0e9 24.25e9
setplot noise1
wrdata chain_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
