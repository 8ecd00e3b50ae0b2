.subckt cr_step_case A Y VDDH VDDL VSS
Xin_n A_N A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xin_p A_N A VDDL VDDL sg13_lv_pmos w=1.00u l=0.13u ng=1
Xm5 S1 A VDDH VDDH sg13_hv_pmos w=0.450u l=0.45u ng=1
Xm1 Q_N Q S1 VDDH sg13_hv_pmos w=0.300u l=0.45u ng=1
Xm2 Q_N A VSS VSS sg13_hv_nmos w=4.400u l=0.45u ng=3
Xm6 S3 A_N VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1
Xm3 Q Q_N S3 VDDH sg13_hv_pmos w=0.300u l=0.45u ng=1
Xm4 Q A_N VSS VSS sg13_hv_nmos w=4.400u l=0.45u ng=3
Xk1 Q_N Q VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
Xk2 Q Q_N VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
Xout_n Y Q_N VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xout_p Y Q_N VDDH VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
.ends cr_step_case
