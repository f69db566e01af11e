denvmod model: thermal noise of a lone rsil and rppd in .noise
itest_rsil 0 test_rsil dc 0 ac 1
xtest_rsil test_rsil 0 0 rsil w=2u l=19.5u
itest_rppd 0 test_rppd dc 0 ac 1
xtest_rppd test_rppd 0 0 rppd w=1u l=3.62u

.options sparse

.control
set wr_singlescale
set wr_vecnames
ac lin 3 24.0e9 24.25e9
let rsil_ohm = mag(v(test_rsil))
let rppd_ohm = mag(v(test_rppd))
wrdata resistors.txt rsil_ohm rppd_ohm
noise v(test_rsil) itest_rsil lin 3 24.0e9 24.25e9
setplot noise1
let rsil_noise = onoise_spectrum
noise v(test_rppd) itest_rppd lin 3 24.0e9 24.25e9
setplot noise3
let rppd_noise = onoise_spectrum
let rsil_noise = noise1.rsil_noise
wrdata resistor_noise.txt rsil_noise rppd_noise
.endc
.end
