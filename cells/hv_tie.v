// hv_tie: HI = 1 and LO = 0 on VDDH. Function by hand; a tie has no arc, so no specify block.
`timescale 1ns / 1ps
`celldefine
module hv_tie (HI, LO);
  output HI;
  output LO;
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
