* ls_lh_cm_x1: Y = A, A on VDDL, Y on VDDH; a current-mirror shifter. Written by hand, never derived
* from the layout. A_N drives the mirror's diode side: with A low, m3 draws a steady current through
* the diode m1, which m2 mirrors onto O, so the cell conducts from VDDH while A is low and only leaks
* while A is high. O is pulled down by m4 on A itself; the output inverter gives Y = !O = A.
* With VDDL off both m3 and m4 are off and O is held only by leakage: m3's short gate keeps D below
* VDDH, so m2 outleaks m4 and O settles high, Y low, whatever Y held. A longer m3 draws less from
* VDDH with A low but lets O settle midway with VDDL off (The study: report, mirror sweep).
* Sizes from the mirror sweep: a 1:1 mirror of 0.30 um devices gives the fastest worst edge.
.subckt ls_lh_cm_x1 A Y VDDH VDDL VSS
Xin_n A_N A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xin_p A_N A VDDL VDDL sg13_lv_pmos w=1.00u l=0.13u ng=1
Xm1 D D VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1
Xm2 O D VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1
Xm3 D A_N VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xm4 O A VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xout_n Y O VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xout_p Y O VDDH VDDH sg13_hv_pmos w=0.40u l=0.40u ng=1
.ends ls_lh_cm_x1
