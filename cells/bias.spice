.subckt bias iref vb_vga vb_drv vdd vss
* loop closed here, benches open it between sense and gate of bias_core
xcore iref vb_vga vb_drv vdd vss loop loop bias_core
.ends bias

.subckt bias_core iref vb_vga vb_drv vdd vss sense gate

* reference, one emitter at 100 uA (npn13g2.csv, nx 1)
xref iref base vss vss npn13G2 Nx=1

* replica of the load base feed, 49.7k = 48 x (250 + 500) + 12 x (995 + 2 x 72) = 30 x 1k + 60 x 328
xrep line base vss rppd w=1e-6 l=190.9e-6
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

* load feeds
xfeed_vga line vb_vga vss rppd w=2e-6 l=1.67e-6
xfeed_drv line vb_drv vss rppd w=2e-6 l=2.27e-6

* wire loads
cw_iref iref vss 10f
cw_line line vss 15f
cw_drv vb_drv vss 4f
.ends bias_core
