* ls_lh_cc_x1: Y = A, A on VDDL, Y on VDDH; the six-transistor cross-coupled translator with a keeper
* pair and an output inverter. Written by hand, never derived from the layout.
* Sizes from the ratio sweep on drawn, extracted variants with keepers (The study: report, sections 1
* and 2): m2 and m4 three fingers of 1.70 um, R = 17 over a 0.45 um pull-up; m1 0.76 um long.
* The keepers k1 and k2 pull Q_N and Q down, each gated by the other node, so the latch holds its
* state with VDDL off. They also hold the low node against its pull-up while the latch flips, so m2
* must beat m1 outright, and on VDDL's ramp from Y low the two conduct until it does: m1's length
* and m2's width limit that charge. m1 alone pulls Q_N up on Y's falling edge, so its length is also
* what the typ delay row weighs against the ramp.
* The input inverter is thin oxide, in_p in the VDDL island: a thick one lets A_N rise late and m4
* win late, so Y falls about four times slower. The output stage is the row's narrowest PMOS over a
* 0.65 um NMOS, stepped across the VDDL band: both load Q_N less and cut the stage's crowbar current
* while Q_N rises, which pays for the wider m2.
.subckt ls_lh_cc_x1 A Y VDDH VDDL VSS
Xin_n A_N A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xin_p A_N A VDDL VDDL sg13_lv_pmos w=1.00u l=0.13u ng=1
Xm1 Q_N Q VDDH VDDH sg13_hv_pmos w=0.30u l=0.76u ng=1
Xm2 Q_N A VSS VSS sg13_hv_nmos w=5.10u l=0.45u ng=3
Xm3 Q Q_N VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1
Xm4 Q A_N VSS VSS sg13_hv_nmos w=5.10u l=0.45u ng=3
Xk1 Q_N Q VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
Xk2 Q Q_N VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
Xout_n Y Q_N VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1
Xout_p Y Q_N VDDH VDDH sg13_hv_pmos w=0.30u l=0.40u ng=1
.ends ls_lh_cc_x1
