// The small bank with a comma missing between two connections of its shifter
module garbled_bank (a, iso, y);
  input a;
  input iso;
  output y;

  wire s;
  wire h;

  ls_lh_cc_x1 up (.A(a) .Y(s));
  iso_lo_x1 up_iso (.A(s), .ISO(iso), .Y(h));
  hv_buf_x2 up_out (.A(h), .Y(y));
endmodule
