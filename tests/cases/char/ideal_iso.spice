* Y = A & !ISO from switches that close on half of VDDH. The pull-up is two switches in series, one
* closed while A is high and one while ISO is low; each input has its own pull-down. Each input also
* charges a capacitor of its own while it is high, whatever Y does: A's from VDDL, ISO's from VDDH.
* The leak draws from VDDH while both inputs are high.
.subckt ideal_iso A ISO Y VDDH VDDL VSS r_up_a=60k r_up_iso=40k r_down_a=75k r_down_iso=150k r_int=20k
+ c_a=10f c_iso=4f c_pin_a=5f c_pin_iso=3f r_leak=1meg
.model high sw vt={vdd/2} vh=1m ron=1 roff=1e15
.model low sw vt={-vdd/2} vh=1m ron=1 roff=1e15
Sup_a VDDH up_a A VSS high
Rup_a up_a up_mid {r_up_a}
Sup_iso up_mid up_iso VSS ISO low
Rup_iso up_iso Y {r_up_iso}
Rdown_a Y down_a {r_down_a}
Sdown_a down_a VSS VSS A low
Rdown_iso Y down_iso {r_down_iso}
Sdown_iso down_iso VSS ISO VSS high
Sa_charge VDDL a_charge A VSS high
Ra_charge a_charge a_int {r_int}
Ra_drain a_int a_drain {r_int}
Sa_drain a_drain VSS VSS A low
Ca a_int VSS {c_a}
Siso_charge VDDH iso_charge ISO VSS high
Riso_charge iso_charge iso_int {r_int}
Riso_drain iso_int iso_drain {r_int}
Siso_drain iso_drain VSS VSS ISO low
Ciso iso_int VSS {c_iso}
Sleak_a VDDH leak_a A VSS high
Sleak_iso leak_a leak_iso ISO VSS high
Rleak leak_iso VSS {r_leak}
Cpin_a A VSS {c_pin_a}
Cpin_iso ISO VSS {c_pin_iso}
.ends ideal_iso
