module shifter_bank (a_up, a_dn, iso, y_up, y_dn);
  input [7:0] a_up;
  input [1:0] a_dn;
  input iso;
  output [7:0] y_up;
  output [2:0] y_dn;

  wire iso_n;
  wire iso_b;
  wire [7:0] s_up;
  wire [7:0] h_up;
  wire tie_hi;
  wire tie_lo;

  hv_inv_x1 iso_in (.A(iso), .Y(iso_n));
  hv_inv_x1 iso_out (.A(iso_n), .Y(iso_b));

  ls_lh_cc_x1 up0 (.A(a_up[0]), .Y(s_up[0]));
  iso_lo_x1 up0_iso (.A(s_up[0]), .ISO(iso_b), .Y(h_up[0]));
  hv_buf_x2 up0_out (.A(h_up[0]), .Y(y_up[0]));
  ls_lh_cc_x1 up1 (.A(a_up[1]), .Y(s_up[1]));
  iso_lo_x1 up1_iso (.A(s_up[1]), .ISO(iso_b), .Y(y_up[1]));

  ls_lh_cr_x1 up2 (.A(a_up[2]), .Y(s_up[2]));
  iso_lo_x1 up2_iso (.A(s_up[2]), .ISO(iso_b), .Y(h_up[2]));
  hv_buf_x2 up2_out (.A(h_up[2]), .Y(y_up[2]));
  ls_lh_cr_x1 up3 (.A(a_up[3]), .Y(s_up[3]));
  iso_lo_x1 up3_iso (.A(s_up[3]), .ISO(iso_b), .Y(y_up[3]));

  ls_lh_cc_x4 up4 (.A(a_up[4]), .Y(s_up[4]));
  iso_lo_x1 up4_iso (.A(s_up[4]), .ISO(iso_b), .Y(h_up[4]));
  hv_buf_x2 up4_out (.A(h_up[4]), .Y(y_up[4]));
  ls_lh_cc_x4 up5 (.A(a_up[5]), .Y(s_up[5]));
  iso_lo_x1 up5_iso (.A(s_up[5]), .ISO(iso_b), .Y(y_up[5]));

  ls_lh_cm_x1 up6 (.A(a_up[6]), .Y(s_up[6]));
  iso_lo_x1 up6_iso (.A(s_up[6]), .ISO(iso_b), .Y(h_up[6]));
  hv_buf_x2 up6_out (.A(h_up[6]), .Y(y_up[6]));
  ls_lh_cm_x1 up7 (.A(a_up[7]), .Y(s_up[7]));
  iso_lo_x1 up7_iso (.A(s_up[7]), .ISO(iso_b), .Y(y_up[7]));

  ls_hl_x1 dn0 (.A(a_dn[0]), .Y(y_dn[0]));
  ls_hl_x1 dn1 (.A(a_dn[1]), .Y(y_dn[1]));
  ls_hl_x1 dn_spare (.A(tie_lo), .Y(y_dn[2]));

  hv_tie tie0 (.HI(tie_hi), .LO(tie_lo));
endmodule
