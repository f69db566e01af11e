.subckt ppf lo_p lo_n vb i_p i_n q_p q_n vss

* dc block
* 1 pF is 6.6 ohm at 24.125 GHz, small against the 72 ohm stage 1 arms.
xcdc_p in0 lo_p cap_cmim w=25.8u l=25.8u
xcdc_n in180 lo_n cap_cmim w=25.8u l=25.8u

* bias feed
* the 0 and 180 deg arms float behind the dc block, so each gets its own 1 kohm
* feed and the shared 90/270 node gets two in parallel. every vga base then sees
* the same dc drop, and the I and Q transconductors run at equal current.
xrbias vb bias vss rppd w=1u l=1.68u
xcbias bias vss cap_cmim w=25.8u l=25.8u
xrfeed0 bias in0 vss rppd w=1u l=3.62u
xrfeed180 bias in180 vss rppd w=1u l=3.62u
xrfeed90 bias quad vss rppd w=1u l=3.62u
xrfeed270 bias quad vss rppd w=1u l=3.62u

* 90/270 inputs at ac ground
xcquad quad vss cap_cmim w=36.5u l=36.5u

* the stage time constants sit 1.37 either side of 1.05 of 1/(2 pi 24.125 GHz),
* the inverse of the centre of the corner spread (0.62 to 1.47, ppf_rc.csv), so the
* opposite-sequence residue stays near -32 dB at every corner.

* stage 1, tau 1.44 of 1/(2 pi 24.125 GHz), ppf_rc.csv row typical
xr1_0 in0 s0 vss rsil w=2u l=19.5u
xr1_90 quad s90 vss rsil w=2u l=19.5u
xr1_180 in180 s180 vss rsil w=2u l=19.5u
xr1_270 quad s270 vss rsil w=2u l=19.5u
xc1_0 s0 quad cap_cmim w=9.32u l=9.32u
xc1_90 s90 in0 cap_cmim w=9.32u l=9.32u
xc1_180 s180 quad cap_cmim w=9.32u l=9.32u
xc1_270 s270 in180 cap_cmim w=9.32u l=9.32u

* stage 2, tau 0.77 of 1/(2 pi 24.125 GHz), ppf_rc.csv row typical
xr2_0 s0 i_p vss rsil w=2u l=19.5u
xr2_90 s90 q_p vss rsil w=2u l=19.5u
xr2_180 s180 i_n vss rsil w=2u l=19.5u
xr2_270 s270 q_n vss rsil w=2u l=19.5u
xc2_0 i_p s270 cap_cmim w=6.8u l=6.8u
xc2_90 q_p s0 cap_cmim w=6.8u l=6.8u
xc2_180 i_n s90 cap_cmim w=6.8u l=6.8u
xc2_270 q_n s180 cap_cmim w=6.8u l=6.8u

* wire loads
* cmim bottom plates (minus pin, Metal5 at 7.1 aF/um2 plus fringe) and routes
cw_lo_p lo_p vss 6f
cw_lo_n lo_n vss 6f
cw_in0 in0 vss 3f
cw_in180 in180 vss 3f
cw_s0 s0 vss 3f
cw_s90 s90 vss 3f
cw_s180 s180 vss 3f
cw_s270 s270 vss 3f
cw_i_p i_p vss 2f
cw_q_p q_p vss 2f
cw_i_n i_n vss 2f
cw_q_n q_n vss 2f
.ends ppf
