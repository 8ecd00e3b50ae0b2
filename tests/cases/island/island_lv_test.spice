* island_lv_test: the up-shifters' thin-oxide input inverter on VDDL, in_p in a VDDL island and in_n
* beside it, both in one ThickGateOx hole, for the row template's check.
.subckt island_lv_test A Y VDDH VDDL VSS
Xin_n Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xin_p Y A VDDL VDDL sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends island_lv_test
