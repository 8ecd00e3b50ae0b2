module pair (a, y);
  input a;
  output y;

  wire s;

  ls_lh_cc_x1 shifter (.A(a), .Y(s));
  hv_inv_x1 out (.A(s), .Y(y));
endmodule
