.subckt driver in_p in_n out_p out_n vb sense_bias vdd vss

* coupling, bottom plate on the tank side
xcouple_p base_p in_p cap_cmim w=26u l=26u
xcouple_n base_n in_n cap_cmim w=26u l=26u

* base feed, 1k against a base impedance near 40 ohm at 24 GHz
xfeed_p vb base_p vss rppd w=1e-6 l=3.59e-6
xfeed_n vb base_n vss rppd w=1e-6 l=3.59e-6

* cross-coupled neutralisation
* it cancels the differential collector-base feedback, which with both tanks at q = 12 left mu
* near 0.05 at typical. the collector-base junctions of npn13G2 copies, base and emitter tied,
* follow the hbt corner and the temperature, where a cmim did not: 50 fF held mu above 1.02 at
* the five corners but gave 0.72 at ff, -40 C with cap wcs. their bases are ac-coupled and held
* at vss, so they stay off with v_ce near vdd. the junction then sits at about vdd reverse, so it
* takes nx 11 against the pair's 10: mu above 1.02 from 0.25 to 60 GHz in state 0 at the five
* corners and at ff/ss with the opposite cap corner, where nx 12 gave 1.01 and nx 13 0.82.
xneut_p1 out_p nd_n nd_n vss npn13G2 Nx=11
xneut_p2 out_p nd_n nd_n vss npn13G2 Nx=11
xneut_p3 out_p nd_n nd_n vss npn13G2 Nx=11
xneut_n1 out_n nd_p nd_p vss npn13G2 Nx=11
xneut_n2 out_n nd_p nd_p vss npn13G2 Nx=11
xneut_n3 out_n nd_p nd_p vss npn13G2 Nx=11

* 0.5 pF, ten times the junction, so the cmim tolerance moves the neutralisation by under 1%
xcnd_n nd_n base_n cap_cmim w=18u l=18u
xcnd_p nd_p base_p cap_cmim w=18u l=18u
xrnd_n nd_n vss vss rppd w=1e-6 l=17.9e-6
xrnd_p nd_p vss vss rppd w=1e-6 l=17.9e-6

* 3 mA a side at 100 uA an emitter (npn13g2.csv, nx 10)
xq_p1 out_p base_p vss vss npn13G2 Nx=10
xq_p2 out_p base_p vss vss npn13G2 Nx=10
xq_p3 out_p base_p vss vss npn13G2 Nx=10
xq_n1 out_n base_n vss vss npn13G2 Nx=10
xq_n2 out_n base_n vss vss npn13G2 Nx=10
xq_n3 out_n base_n vss vss npn13G2 Nx=10

* overdrive limiter
* the pair's mean current rises with drive while its base dc stays put, so an amplitude
* detector pulls vb down by the excess of its current over a quiet replica. each sense device
* sees its base swing through 0.6 pF on a dc of its own, and about 130 ohm of degeneration
* makes its mean current rise about linearly with the swing, as the pair's does once its peaks
* are limited by emitter and base resistance. a move of vb still reaches the detectors through
* the bases and couplers and through vb_vga, and held on, that loop has a gain of 1 to 2 from
* 6 to 92 mhz with phase to spare. a sense pair on the bases themselves closed a loop through
* the 1k feeds with a gain near 10 that relaxed at 230 mhz.
xsense_p sense sb_p se_p vss npn13G2 Nx=1
xsense_n sense sb_n se_n vss npn13G2 Nx=1
xre_p se_p vss vss rppd w=2e-6 l=1.08e-6
xre_n se_n vss vss rppd w=2e-6 l=1.08e-6
xcsb_p sb_p base_p cap_cmim w=20u l=20u
xcsb_n sb_n base_n cap_cmim w=20u l=20u

* 8k to vb_vga holds the sense dc against the rectified base current. before the sum coils were
* retuned it cost 0.23 db of least gain at slow_hot, 2k cost 0.35 db, and 20k through 0.1 pf cost
* 0.18 db but left 1.62 v of v_ce at fast_hot and -6 dbm
xrsb_p sense_bias sb_p vss rhigh w=0.5e-6 l=2.94e-6
xrsb_n sense_bias sb_n vss rhigh w=0.5e-6 l=2.94e-6

* quiet replica, threshold at 1.25 times the sense pair's current without drive
* the kit's pmos mirrors wide single fingers short (26u against 10u gave 1.2 times), so every
* pmos here has 5 um fingers
xreplica replica sb_r se_r vss npn13G2 Nx=1
xre_r se_r vss vss rppd w=2e-6 l=1.08e-6
xrsb_r sense_bias sb_r vss rhigh w=0.5e-6 l=2.94e-6
xload_r replica replica vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xthreshold sense replica vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10

* three times the excess into the base feed
xexcess sense sense vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmirror excess sense vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12
xsink excess excess vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xpull vb excess vss vss sg13_lv_nmos w=8u l=0.5u ng=2

* wire loads
cw_in_p in_p vss 8f
cw_in_n in_n vss 8f
* base wiring and the bottom plates of the neutralisation couplers (7.1 aF/um2 plus fringe)
cw_base_p base_p vss 8f
cw_base_n base_n vss 8f
cw_nd_p nd_p vss 3f
cw_nd_n nd_n vss 3f
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f
* limiter wiring and the bottom plates of its couplers
cw_sb_p sb_p vss 4f
cw_sb_n sb_n vss 4f
cw_sense sense vss 20f
cw_replica replica vss 5f
cw_excess excess vss 5f
.ends driver
