// The small bank with its output buffer swapped for an inverter: y carries !a
module small_bank_inverted (a, iso, y);
  input a;
  input iso;
  output y;

  wire s;
  wire h;

  ls_lh_cc_x1 up (.A(a), .Y(s));
  iso_lo_x1 up_iso (.A(s), .ISO(iso), .Y(h));
  hv_inv_x1 up_out (.A(h), .Y(y));
endmodule
