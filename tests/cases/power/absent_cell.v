module absent_cell (a, y);
  input a;
  output y;

  hv_absent_x1 u_absent (.A(a), .Y(y));
endmodule
