// hv_inv_x1: Y = !A on VDDH (Architecture, section 3). Function written by hand; delays come later
// from Liberty.
`timescale 1ns / 1ps
`celldefine
module hv_inv_x1 (A, Y);
  input A;
  output Y;
  not (Y, A);
endmodule
`endcelldefine
