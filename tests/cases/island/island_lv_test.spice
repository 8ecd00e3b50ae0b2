* island_lv_test: a thin-oxide PMOS in a VDDL island with its tie, in a ThickGateOx hole, for the row
* template's check.
.subckt island_lv_test A Y VDDH VDDL VSS
Xp Y A VDDL VDDL sg13_lv_pmos w=0.50u l=0.13u ng=1
.ends island_lv_test
