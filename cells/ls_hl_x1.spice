* ls_hl_x1: Y = A, A on VDDH, Y on VDDL; a thick-oxide inverter on VDDL, its PMOS in the VDDL island,
* then a thin-oxide inverter, so that no thin gate takes A's swing. Written by hand, never derived
* from the layout. Sizes from the topology probe on schematics (The study: report, section 8).
* The thick PMOS has only VDDL of gate drive and sets the falling edge, hence four fingers of the
* island's widest, 0.48 um. A's edge kicks A_N past its rails through the thick devices' overlap, so
* the thick NMOS is kept at 0.65 um, which loads A_N less, and the thin NMOS is skewed wide to trip
* early on A_N's slow rise.
.subckt ls_hl_x1 A Y VDDH VDDL VSS
Xin_n A_N A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1
Xin_p A_N A VDDL VDDL sg13_hv_pmos w=1.92u l=0.40u ng=4
Xout_n Y A_N VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
Xout_p Y A_N VDDL VDDL sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends ls_hl_x1
