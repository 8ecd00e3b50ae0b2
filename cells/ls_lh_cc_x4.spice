* ls_lh_cc_x4: Y = A, A on VDDL, Y on VDDH; the latch of ls_lh_cc_x1 with its keeper pair, then a
* tapered output: a small inverter on Q and a four-times inverter, so that the latch sees one small
* gate. Written by hand, never derived from the layout.
* Y now rises after Q, which m3 pulls up, and falls after Q falls, so m3 keeps the least length for
* the rising edge while a longer m1 cuts the charge that VDDL's ramp draws through it.
* Sizes from the ratio sweep on drawn, extracted variants of this cell (The study: report, section 2):
* m2 and m4 three fingers of 1.70 um, R = 17 over a 0.45 um pull-up; m1 0.85 um long. The small
* inverter's NMOS and the four output NMOS fingers are 0.80 um, stepped across the VDDL band: the
* latch sees less gate and the output stage draws less crowbar current.
.subckt ls_lh_cc_x4 A Y VDDH VDDL VSS
Xin_n A_N A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xin_p A_N A VDDL VDDL sg13_lv_pmos w=1.00u l=0.13u ng=1
Xm1 Q_N Q VDDH VDDH sg13_hv_pmos w=0.30u l=0.85u ng=1
Xm2 Q_N A VSS VSS sg13_hv_nmos w=5.10u l=0.45u ng=3
Xm3 Q Q_N VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1
Xm4 Q A_N VSS VSS sg13_hv_nmos w=5.10u l=0.45u ng=3
Xk1 Q_N Q VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
Xk2 Q Q_N VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
Xmid_n Y_N Q VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
Xmid_p Y_N Q VDDH VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
Xout_n Y Y_N VSS VSS sg13_hv_nmos w=3.20u l=0.45u ng=4
Xout_p Y Y_N VDDH VDDH sg13_hv_pmos w=3.76u l=0.40u ng=4
.ends ls_lh_cc_x4
