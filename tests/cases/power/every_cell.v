module every_cell (a_inv, a_cc, a_cr, y_inv, y_cc, y_cr);
  input a_inv, a_cc, a_cr;
  output y_inv, y_cc, y_cr;

  hv_inv_x1 u_inv (.A(a_inv), .Y(y_inv));
  ls_lh_cc_x1 u_cc (.A(a_cc), .Y(y_cc));
  ls_lh_cr_x1 u_cr (.A(a_cr), .Y(y_cr));
endmodule
