// One up channel of the bank, ISO straight onto iso_lo_x1
module small_bank (a, iso, y);
  input a;
  input iso;
  output y;

  wire s;
  wire h;

  ls_lh_cc_x1 up (.A(a), .Y(s));
  iso_lo_x1 up_iso (.A(s), .ISO(iso), .Y(h));
  hv_buf_x2 up_out (.A(h), .Y(y));
endmodule
