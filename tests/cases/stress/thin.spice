* Cells for the stress bench, each with Y tied low. thin_at_1v32 and thin_at_1v33 hold a thin
* device's source at a fixed voltage with its gate at VSS. In thin_pair_a1 and thin_pair_a0 one gate
* sees 1.25 V while A is high and the other 1.30 V while A is low and VDDL is up, or the reverse.
.subckt thin_gate_on_vddh A Y VDDH VDDL VSS
Xthin VSS VDDH VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Ry Y VSS 1meg
.ends thin_gate_on_vddh

.subckt thin_at_1v32 A Y VDDH VDDL VSS
Vsource source VSS 1.32
Xthin VSS VSS source VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Ry Y VSS 1meg
.ends thin_at_1v32

.subckt thin_at_1v33 A Y VDDH VDDL VSS
Vsource source VSS 1.33
Xthin VSS VSS source VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Ry Y VSS 1meg
.ends thin_at_1v33

.subckt thin_pair_a1 A Y VDDH VDDL VSS
Ehigh gate_high VSS A VSS {1.30/vddl}
Elow gate_low VSS VDDL A {1.25/vddl}
Xhigh VSS gate_high VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xlow VSS gate_low VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Ry Y VSS 1meg
.ends thin_pair_a1

.subckt thin_pair_a0 A Y VDDH VDDL VSS
Ehigh gate_high VSS A VSS {1.25/vddl}
Elow gate_low VSS VDDL A {1.30/vddl}
Xhigh VSS gate_high VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xlow VSS gate_low VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Ry Y VSS 1meg
.ends thin_pair_a0

.subckt thick_only A Y VDDH VDDL VSS
Xthick Y A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1
Ry Y VDDH 1meg
.ends thick_only
