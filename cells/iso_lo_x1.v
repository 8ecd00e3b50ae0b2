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
    // deltarail_hv_typ_1p20V_3p30V_25C, the entry nearest 0.06 ns input slew and 0.01 pF load
    (A => Y) = (0.235, 0.131);
    (ISO => Y) = (0.209, 0.060);
  endspecify
endmodule
`endcelldefine
