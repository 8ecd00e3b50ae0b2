* hv_tie: HI = 1 and LO = 0 on VDDH, thick-oxide devices only; a template cell. Written by hand, never
* derived from the layout. Each device's gate is on the other's drain, so that no gate sits on a rail.
.subckt hv_tie HI LO VDDH VSS
Xmn LO HI VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xmp HI LO VDDH VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
.ends hv_tie
