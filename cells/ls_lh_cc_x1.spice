* ls_lh_cc_x1: Y = A, A on VDDL, Y on VDDH; the six-transistor cross-coupled translator with an
* output inverter. Written by hand, never derived from the layout.
* R = (W/L of m2)/(W/L of m1) = (W/L of m4)/(W/L of m3) = 11, from the sizing run at the sf corner
* (The study: sizing the up-shifters); m2 and m4 are two fingers of 1.65 um.
* The input inverter is thick oxide: a thin one lowered VDDL_min at sf by only 3.5 mV in that run, and
* would need ThickGateOx holes around both its devices. in_n is the narrowest NMOS finger the row
* draws; the output inverter has hv_inv_x1's sizes.
.subckt ls_lh_cc_x1 A Y VDDH VDDL VSS
Xin_n A_N A VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xin_p A_N A VDDL VDDL sg13_hv_pmos w=0.40u l=0.40u ng=1
Xm1 Q_N Q VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1
Xm2 Q_N A VSS VSS sg13_hv_nmos w=3.30u l=0.45u ng=2
Xm3 Q Q_N VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1
Xm4 Q A_N VSS VSS sg13_hv_nmos w=3.30u l=0.45u ng=2
Xout_n Y Q_N VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xout_p Y Q_N VDDH VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
.ends ls_lh_cc_x1
