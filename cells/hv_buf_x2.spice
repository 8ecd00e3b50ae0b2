* hv_buf_x2: Y = A on VDDH, thick-oxide devices only; a template cell of double drive. Written by hand,
* never derived from the layout. A small inverter as hv_inv_x1's, then two fingers of each device.
.subckt hv_buf_x2 A Y VDDH VSS
Xmid_n Y_N A VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xmid_p Y_N A VDDH VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
Xout_n Y Y_N VSS VSS sg13_hv_nmos w=2.16u l=0.45u ng=2
Xout_p Y Y_N VDDH VDDH sg13_hv_pmos w=1.88u l=0.40u ng=2
.ends hv_buf_x2
