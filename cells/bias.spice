.subckt bias iref vb_vga vb_drv vdd vss
* loop closed here, benches open it between sense and gate of bias_core
xcore iref vb_vga vb_drv vdd vss loop loop bias_core
.ends bias

.subckt bias_core iref vb_vga vb_drv vdd vss sense gate

* iref input, one V_GS at the pin
* every current of the macro is fed forward from this diode and nothing is mirrored back into
* it, so iref at 0 leaves the whole network at leakage and the pin cannot overshoot its V_GS
xin1 iref iref vss vss sg13_lv_nmos w=10u l=2u
xin2 iref iref vss vss sg13_lv_nmos w=10u l=2u
xin3 iref iref vss vss sg13_lv_nmos w=10u l=2u
xin4 iref iref vss vss sg13_lv_nmos w=10u l=2u
xcopy seed iref vss vss sg13_lv_nmos w=10u l=2u

* seed mirror, a quarter of iref in and twice that into the vbe reference
xseed seed seed vdd vdd sg13_lv_pmos w=10u l=1u
xseed1 vbe seed vdd vdd sg13_lv_pmos w=10u l=1u
xseed2 vbe seed vdd vdd sg13_lv_pmos w=10u l=1u

* vbe reference, eight diode-connected instances at about 6 uA an emitter
xvbe1 vbe vbe vss vss npn13G2 Nx=1
xvbe2 vbe vbe vss vss npn13G2 Nx=1
xvbe3 vbe vbe vss vss npn13G2 Nx=1
xvbe4 vbe vbe vss vss npn13G2 Nx=1
xvbe5 vbe vbe vss vss npn13G2 Nx=1
xvbe6 vbe vbe vss vss npn13G2 Nx=1
xvbe7 vbe vbe vss vss npn13G2 Nx=1
xvbe8 vbe vbe vss vss npn13G2 Nx=1

* leakage bleed
* the copy leaks 150 nA into the seed with iref at 0 at fast_hot, which the chain would
* multiply near 10000 times into the loads. 250k holds vbe under 0.1 V on that leakage and
* takes 3 uA of the 50 uA at the operating point.
xbleed_vbe vbe vss vss rhigh w=0.5e-6 l=92e-6

* ptat share
* a widlar on the vbe reference, 192 emitters at a 23rd of its density, puts 3.1 V_T across rw.
* its 53 uA, mirrored 16 times, is the whole current of the main reference, so the loads follow
* T/R, and iref through the logarithm. the widlar's and vbe reference's area mismatch reach the
* loads divided by that logarithm, which is why both are large: by difference of squares over
* 200 mismatch samples at -40 C this chain adds about 1.1% of supply sigma, against 1.7% with
* 4 and 12 instances.
xw1 ptat vbe wemit vss npn13G2 Nx=8
xw2 ptat vbe wemit vss npn13G2 Nx=8
xw3 ptat vbe wemit vss npn13G2 Nx=8
xw4 ptat vbe wemit vss npn13G2 Nx=8
xw5 ptat vbe wemit vss npn13G2 Nx=8
xw6 ptat vbe wemit vss npn13G2 Nx=8
xw7 ptat vbe wemit vss npn13G2 Nx=8
xw8 ptat vbe wemit vss npn13G2 Nx=8
xw9 ptat vbe wemit vss npn13G2 Nx=8
xw10 ptat vbe wemit vss npn13G2 Nx=8
xw11 ptat vbe wemit vss npn13G2 Nx=8
xw12 ptat vbe wemit vss npn13G2 Nx=8
xw13 ptat vbe wemit vss npn13G2 Nx=8
xw14 ptat vbe wemit vss npn13G2 Nx=8
xw15 ptat vbe wemit vss npn13G2 Nx=8
xw16 ptat vbe wemit vss npn13G2 Nx=8
xw17 ptat vbe wemit vss npn13G2 Nx=8
xw18 ptat vbe wemit vss npn13G2 Nx=8
xw19 ptat vbe wemit vss npn13G2 Nx=8
xw20 ptat vbe wemit vss npn13G2 Nx=8
xw21 ptat vbe wemit vss npn13G2 Nx=8
xw22 ptat vbe wemit vss npn13G2 Nx=8
xw23 ptat vbe wemit vss npn13G2 Nx=8
xw24 ptat vbe wemit vss npn13G2 Nx=8
* length from op runs, vga transconductors 0.5% above the previous network at typical and slow_hot
xrw wemit vss vss rppd w=4e-6 l=24.1e-6

* ptat mirror, 53 uA a unit at 20 um^2 a device against its vt mismatch
xpd ptat ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo1 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo2 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo3 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo4 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo5 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo6 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo7 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo8 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo9 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo10 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo11 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo12 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo13 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo14 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo15 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo16 ref ptat vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* main reference, eight instances at the loads' density of about 106 uA an emitter (npn13g2.csv, nx 1)
xref1 ref base vss vss npn13G2 Nx=1
xref2 ref base vss vss npn13G2 Nx=1
xref3 ref base vss vss npn13G2 Nx=1
xref4 ref base vss vss npn13G2 Nx=1
xref5 ref base vss vss npn13G2 Nx=1
xref6 ref base vss vss npn13G2 Nx=1
xref7 ref base vss vss npn13G2 Nx=1
xref8 ref base vss vss npn13G2 Nx=1

* replica of the load base feed, 49.7k for one emitter scaled to the eight
xrep line base vss rppd w=1e-6 l=23.8e-6
xrep_bypass line base cap_cmim w=12u l=12u

* collector sense, one V_GS at half the line current
xsense sense ref vss vss sg13_lv_nmos w=3u l=1u
xload sense sense vdd vdd sg13_lv_pmos w=5u l=0.5u

* line driver, twice the sense load, and bleed
xdrive line gate vdd vdd sg13_lv_pmos w=10u l=0.5u
xbleed line vss vss rppd w=1e-6 l=76.7e-6

* compensation, zero near the line pole
xcomp ref comp cap_cmim w=52u l=52u
xzero comp vss vss rppd w=1e-6 l=3.59e-6

* load feeds
xfeed_vga line vb_vga vss rppd w=2e-6 l=1.67e-6
xfeed_drv line vb_drv vss rppd w=2e-6 l=2.27e-6

* wire loads
cw_iref iref vss 10f
cw_seed seed vss 5f
cw_vbe vbe vss 10f
cw_ref ref vss 20f
cw_line line vss 15f
cw_drv vb_drv vss 4f
cw_ptat ptat vss 10f
cw_wemit wemit vss 8f
.ends bias_core
