* iso_lo_x1: Y = A & !ISO on VDDH, thick-oxide devices only; Y is held low while ISO is high. Written
* by hand, never derived from the layout. An inverter on A, then a NOR of A_N and ISO. The NOR's PMOS
* stand in series, ISO's next to VDDH, so that A_N, the input that switches, drives the device at Y.
.subckt iso_lo_x1 A ISO Y VDDH VSS
Xin_n A_N A VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xin_p A_N A VDDH VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
Xn_a Y A_N VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xn_iso Y ISO VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xp_iso S ISO VDDH VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
Xp_a Y A_N S VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
.ends iso_lo_x1
