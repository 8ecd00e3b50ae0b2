// hv_inv_x1: Y = !A on VDDH. Function by hand; the specify block is written by char/specify.py from the typ Liberty.
`timescale 1ns / 1ps
`celldefine
module hv_inv_x1 (A, Y);
  input A;
  output Y;
  not (Y, A);
  specify
    // deltarail_hv_typ_1p20V_3p30V_25C, the entry nearest 0.06 ns input slew and 0.01 pF load
    (A => Y) = (0.119, 0.057);
  endspecify
endmodule
`endcelldefine
