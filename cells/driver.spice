.subckt driver in_p in_n out_p out_n vb vss

* coupling, bottom plate on the tank side
xcouple_p base_p in_p cap_cmim w=26u l=26u
xcouple_n base_n in_n cap_cmim w=26u l=26u

* base feed, 1k against a base impedance near 40 ohm at 24 GHz
xfeed_p vb base_p vss rppd w=1e-6 l=3.59e-6
xfeed_n vb base_n vss rppd w=1e-6 l=3.59e-6

* cross-coupled neutralisation
* it cancels the differential collector-base feedback, which with both tanks at q = 12 left mu
* near 0.05 at typical. 50 fF (5.69 um square): with the collector resonators of the vga, 45 fF
* gave mu 0.96 at 23.5 GHz at fast_cold and 40 fF 0.69, while 50 fF held mu above 1.02 from
* 0.25 to 60 GHz at every corner in state 0 (whole-circuit sp sweep).
xneut_p out_p base_n cap_cmim w=5.69u l=5.69u
xneut_n out_n base_p cap_cmim w=5.69u l=5.69u

* 3 mA a side at 100 uA an emitter (npn13g2.csv, nx 10)
xq_p1 out_p base_p vss vss npn13G2 Nx=10
xq_p2 out_p base_p vss vss npn13G2 Nx=10
xq_p3 out_p base_p vss vss npn13G2 Nx=10
xq_n1 out_n base_n vss vss npn13G2 Nx=10
xq_n2 out_n base_n vss vss npn13G2 Nx=10
xq_n3 out_n base_n vss vss npn13G2 Nx=10

* wire loads
cw_in_p in_p vss 8f
cw_in_n in_n vss 8f
cw_base_p base_p vss 5f
cw_base_n base_n vss 5f
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f
.ends driver
