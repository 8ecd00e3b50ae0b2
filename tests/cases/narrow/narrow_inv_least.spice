* narrow_inv_least: hv_inv_x1 with its NMOS at the kit's least sg13_hv_nmos width, one narrow finger
* whose channel lies above the VDDL band, for the narrow finger's check.
.subckt narrow_inv_least A Y VDDH VSS
Xmn Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
Xmp Y A VDDH VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
.ends narrow_inv_least
