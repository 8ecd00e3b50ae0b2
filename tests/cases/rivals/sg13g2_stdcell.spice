.subckt sg13g2_inv_1 Y A VDD VSS
RY Y 0 7k
RA A 0 5k
RVDD VDD 0 1k
RVSS VSS 0 3k
.ends sg13g2_inv_1
