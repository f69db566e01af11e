.subckt bias iref vb_vga vb_drv vdd vss
* loop closed here, benches open it between sense and gate of bias_core
xcore iref vb_vga vb_drv vdd vss loop loop bias_core
.ends bias

.subckt bias_core iref vb_vga vb_drv vdd vss sense gate

* reference, eight instances at the loads' density of about 104 uA an emitter (npn13g2.csv, nx 1)
* the loop forces their sum to iref plus the ptat share, so their area mismatch averages over eight
xref1 iref base vss vss npn13G2 Nx=1
xref2 iref base vss vss npn13G2 Nx=1
xref3 iref base vss vss npn13G2 Nx=1
xref4 iref base vss vss npn13G2 Nx=1
xref5 iref base vss vss npn13G2 Nx=1
xref6 iref base vss vss npn13G2 Nx=1
xref7 iref base vss vss npn13G2 Nx=1
xref8 iref base vss vss npn13G2 Nx=1

* replica of the load base feed, 49.7k for one emitter scaled to the eight and the widlar bases
xrep line base vss rppd w=1e-6 l=21.5e-6
xrep_bypass line base cap_cmim w=12u l=12u

* collector sense, one V_GS at half the line current
xsense sense iref vss vss sg13_lv_nmos w=3u l=1u
xload sense sense vdd vdd sg13_lv_pmos w=5u l=0.5u

* line driver, twice the sense load, and bleed
xdrive line gate vdd vdd sg13_lv_pmos w=10u l=0.5u
xbleed line vss vss rppd w=1e-6 l=76.7e-6

* compensation, zero near the line pole
xcomp iref comp cap_cmim w=52u l=52u
xzero comp vss vss rppd w=1e-6 l=3.59e-6

* ptat share
* a widlar on the reference base, 24 emitters at a 55th of its density, puts 4 V_T across rw.
* its 46 uA, mirrored 16 times, is 0.88 of the reference current, so the loads follow T/R.
* the current feeds back into the reference through the widlar's base and multiplies every
* mismatch of the reference by 1 / (1 - 0.88 / 5) = 1.21, against 1.38 with 2.2 V_T across rw.
xw1 ptat base wemit vss npn13G2 Nx=6
xw2 ptat base wemit vss npn13G2 Nx=6
xw3 ptat base wemit vss npn13G2 Nx=6
xw4 ptat base wemit vss npn13G2 Nx=6
xrw wemit vss vss rppd w=4e-6 l=36.2e-6

* ptat mirror, 46 uA a unit at V_SG 0.6 V, which leaves the widlar 0.37 V of V_CE at slow_hot
xpd ptat ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo1 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo2 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo3 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo4 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo5 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo6 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo7 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo8 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo9 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo10 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo11 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo12 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo13 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo14 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo15 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpo16 iref ptat vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* load feeds
xfeed_vga line vb_vga vss rppd w=2e-6 l=1.67e-6
xfeed_drv line vb_drv vss rppd w=2e-6 l=2.27e-6

* wire loads
cw_iref iref vss 20f
cw_line line vss 15f
cw_drv vb_drv vss 4f
cw_ptat ptat vss 10f
cw_wemit wemit vss 5f
.ends bias_core
