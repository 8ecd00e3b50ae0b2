* r_a1 draws from VDDH while A is high and r_a0 while A is low; r_vddl draws from VDDL always. A
* switch closes once VDDL passes half its value and charges c_ramp from VDDH through r_ramp; the bleed
* empties it while VDDL is off, since a capacitor alone leaves its node floating at DC. The A-low
* switch's control is VSS - A. Y copies A and draws from neither supply.
.subckt ideal_supplies A Y VDDH VDDL VSS r_a0=1e15 r_a1=1e15 r_vddl=1g r_ramp=1meg c_ramp=10f
.model a_high sw vt={vddl/2} vh=1m ron={r_a1} roff=1e16
.model a_low sw vt={-vddl/2} vh=1m ron={r_a0} roff=1e16
.model vddl_up sw vt={vddl/2} vh=1m ron={r_ramp} roff=1e16
Sa1 VDDH VSS A VSS a_high
Sa0 VDDH VSS VSS A a_low
Rvddl VDDL VSS {r_vddl}
Sramp VDDH ramp VDDL VSS vddl_up
Cramp ramp VSS {c_ramp}
Rbleed ramp VSS 1e13
Ey Y VSS A VSS 1
.ends ideal_supplies
