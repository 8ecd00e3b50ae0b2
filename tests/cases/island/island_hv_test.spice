* island_hv_test: a thick-oxide PMOS in a VDDL island with its tie, for the row template's check.
.subckt island_hv_test A Y VDDH VDDL VSS
Xp Y A VDDL VDDL sg13_hv_pmos w=0.30u l=0.40u ng=1
.ends island_hv_test
