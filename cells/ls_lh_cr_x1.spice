* ls_lh_cr_x1: Y = A, A on VDDL, Y on VDDH; ls_lh_cc_x1 with each pull-up in series with a PMOS
* gated as its branch's pull-down is. Written by hand, never derived from the layout.
* m5 shares m2's gate A: when A rises, m5's gate goes from 0 to VDDL, so the pull-up that m2 must
* overpower loses VDDL of its gate drive and sits under a second device; m6 does the same for m4 on
* A_N. Less contention current, so a smaller R flips at a lower VDDL.
* Sizes from the ratio sweep on drawn, extracted variants with keepers (The study: report, sections 1
* and 2): m2 and m4 two fingers of 1.65 um, R = 11 on both sides; m5 and m6 at 0.30 um. The keepers,
* the input inverter and the 0.30 um output PMOS are those of ls_lh_cc_x1, and so is the 0.65 um
* output NMOS, stepped across the VDDL band.
.subckt ls_lh_cr_x1 A Y VDDH VDDL VSS
Xin_n A_N A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xin_p A_N A VDDL VDDL sg13_lv_pmos w=1.00u l=0.13u ng=1
Xm5 S1 A VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1
Xm1 Q_N Q S1 VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1
Xm2 Q_N A VSS VSS sg13_hv_nmos w=3.30u l=0.45u ng=2
Xm6 S3 A_N VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1
Xm3 Q Q_N S3 VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1
Xm4 Q A_N VSS VSS sg13_hv_nmos w=3.30u l=0.45u ng=2
Xk1 Q_N Q VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
Xk2 Q Q_N VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
Xout_n Y Q_N VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1
Xout_p Y Q_N VDDH VDDH sg13_hv_pmos w=0.30u l=0.40u ng=1
.ends ls_lh_cr_x1
