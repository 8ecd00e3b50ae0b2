// The small bank with its output buffer a cell that the library lacks
module nokit_bank (a, iso, y);
  input a;
  input iso;
  output y;

  wire s;
  wire h;

  ls_lh_cc_x1 up (.A(a), .Y(s));
  iso_lo_x1 up_iso (.A(s), .ISO(iso), .Y(h));
  nokit_buf up_out (.A(h), .Y(y));
endmodule
