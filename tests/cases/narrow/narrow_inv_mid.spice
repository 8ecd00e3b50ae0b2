* narrow_inv_mid: hv_inv_x1 with its NMOS one narrow finger between the kit's least width and the
* narrow form's top, for the narrow finger's check.
.subckt narrow_inv_mid A Y VDDH VSS
Xmn Y A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1
Xmp Y A VDDH VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
.ends narrow_inv_mid
