// ls_lh_cc_x1: Y = A, A on VDDL, Y on VDDH. Function by hand; the specify block is written by char/specify.py from the typ Liberty.
`timescale 1ns / 1ps
`celldefine
module ls_lh_cc_x1 (A, Y);
  input A;
  output Y;
  buf (Y, A);
  specify
    // deltarail_hv_typ_1p20V_3p30V_25C, the entry nearest 0.06 ns input slew and 0.01 pF load
    (A => Y) = (0.368, 0.625);
  endspecify
endmodule
`endcelldefine
