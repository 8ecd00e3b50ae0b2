* narrow_buf_two: hv_buf_x2 with a small NMOS at the kit's least sg13_hv_nmos width and two output
* fingers at the narrow form's top, all above the VDDL band, for the narrow finger's check.
.subckt narrow_buf_two A Y VDDH VSS
Xmid_n Y_N A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
Xmid_p Y_N A VDDH VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
Xout_n Y Y_N VSS VSS sg13_hv_nmos w=1.96u l=0.45u ng=2
Xout_p Y Y_N VDDH VDDH sg13_hv_pmos w=1.88u l=0.40u ng=2
.ends narrow_buf_two
