module every_cell (a_inv, a_buf, a_cc, a_cr, a_x4, a_cm, a_iso, iso, a_hl, y_inv, y_buf, y_cc, y_cr, y_x4, y_cm,
                   y_iso, y_hl, y_hi, y_lo);
  input a_inv, a_buf, a_cc, a_cr, a_x4, a_cm, a_iso, iso, a_hl;
  output y_hi, y_lo;
  output y_inv, y_buf, y_cc, y_cr, y_x4, y_cm, y_iso, y_hl;

  hv_inv_x1 u_inv (.A(a_inv), .Y(y_inv));
  hv_buf_x2 u_buf (.A(a_buf), .Y(y_buf));
  hv_tie u_tie (.HI(y_hi), .LO(y_lo));
  ls_lh_cc_x1 u_cc (.A(a_cc), .Y(y_cc));
  ls_lh_cr_x1 u_cr (.A(a_cr), .Y(y_cr));
  ls_lh_cc_x4 u_x4 (.A(a_x4), .Y(y_x4));
  ls_lh_cm_x1 u_cm (.A(a_cm), .Y(y_cm));
  ls_hl_x1 u_hl (.A(a_hl), .Y(y_hl));
  iso_lo_x1 u_iso (.A(a_iso), .ISO(iso), .Y(y_iso));
endmodule
