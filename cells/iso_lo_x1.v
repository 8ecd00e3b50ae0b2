// iso_lo_x1: Y = A & !ISO on VDDH, Y held low while ISO is high. Function by hand; the specify block is written by char/specify.py from the typ Liberty.
`timescale 1ns / 1ps
`celldefine
module iso_lo_x1 (A, ISO, Y);
  input A;
  input ISO;
  output Y;
  wire A_N;
  not (A_N, A);
  nor (Y, A_N, ISO);
  specify
    // placeholders until the typ Liberty holds iso_lo_x1 and char/specify.py rewrites this block
    (A => Y) = (0.150, 0.150);
    (ISO => Y) = (0.150, 0.150);
  endspecify
endmodule
`endcelldefine
