module shifter_bank (a_cc, a_cr, a_x4, a_cm, a_buf, a_hl, iso, y_cc, y_cr, y_x4, y_cm, y_buf, y_hl, y_hi, y_lo);
  input [7:0] a_cc;
  input [7:0] a_cr;
  output [7:0] y_cc;
  output [7:0] y_cr;
  input [3:0] a_x4;
  input [3:0] a_cm;
  output [3:0] y_x4;
  output [3:0] y_cm;
  input [3:0] a_buf;
  output [3:0] y_buf;
  input [3:0] a_hl;
  output [3:0] y_hl;
  input iso;
  output y_hi;
  output y_lo;

  wire [7:0] s_cc;
  wire [7:0] s_cr;
  wire [3:0] s_x4;
  wire [3:0] s_cm;

  ls_lh_cc_x1 cc0 (.A(a_cc[0]), .Y(s_cc[0]));
  hv_inv_x1 cc0_out (.A(s_cc[0]), .Y(y_cc[0]));
  ls_lh_cc_x1 cc1 (.A(a_cc[1]), .Y(s_cc[1]));
  hv_inv_x1 cc1_out (.A(s_cc[1]), .Y(y_cc[1]));
  ls_lh_cc_x1 cc2 (.A(a_cc[2]), .Y(s_cc[2]));
  hv_inv_x1 cc2_out (.A(s_cc[2]), .Y(y_cc[2]));
  ls_lh_cc_x1 cc3 (.A(a_cc[3]), .Y(s_cc[3]));
  hv_inv_x1 cc3_out (.A(s_cc[3]), .Y(y_cc[3]));
  ls_lh_cc_x1 cc4 (.A(a_cc[4]), .Y(s_cc[4]));
  hv_inv_x1 cc4_out (.A(s_cc[4]), .Y(y_cc[4]));
  ls_lh_cc_x1 cc5 (.A(a_cc[5]), .Y(s_cc[5]));
  hv_inv_x1 cc5_out (.A(s_cc[5]), .Y(y_cc[5]));
  ls_lh_cc_x1 cc6 (.A(a_cc[6]), .Y(s_cc[6]));
  hv_inv_x1 cc6_out (.A(s_cc[6]), .Y(y_cc[6]));
  ls_lh_cc_x1 cc7 (.A(a_cc[7]), .Y(s_cc[7]));
  hv_inv_x1 cc7_out (.A(s_cc[7]), .Y(y_cc[7]));

  ls_lh_cr_x1 cr0 (.A(a_cr[0]), .Y(s_cr[0]));
  hv_inv_x1 cr0_out (.A(s_cr[0]), .Y(y_cr[0]));
  ls_lh_cr_x1 cr1 (.A(a_cr[1]), .Y(s_cr[1]));
  hv_inv_x1 cr1_out (.A(s_cr[1]), .Y(y_cr[1]));
  ls_lh_cr_x1 cr2 (.A(a_cr[2]), .Y(s_cr[2]));
  hv_inv_x1 cr2_out (.A(s_cr[2]), .Y(y_cr[2]));
  ls_lh_cr_x1 cr3 (.A(a_cr[3]), .Y(s_cr[3]));
  hv_inv_x1 cr3_out (.A(s_cr[3]), .Y(y_cr[3]));
  ls_lh_cr_x1 cr4 (.A(a_cr[4]), .Y(s_cr[4]));
  hv_inv_x1 cr4_out (.A(s_cr[4]), .Y(y_cr[4]));
  ls_lh_cr_x1 cr5 (.A(a_cr[5]), .Y(s_cr[5]));
  hv_inv_x1 cr5_out (.A(s_cr[5]), .Y(y_cr[5]));
  ls_lh_cr_x1 cr6 (.A(a_cr[6]), .Y(s_cr[6]));
  hv_inv_x1 cr6_out (.A(s_cr[6]), .Y(y_cr[6]));
  ls_lh_cr_x1 cr7 (.A(a_cr[7]), .Y(s_cr[7]));
  hv_inv_x1 cr7_out (.A(s_cr[7]), .Y(y_cr[7]));

  ls_lh_cc_x4 x40 (.A(a_x4[0]), .Y(s_x4[0]));
  hv_inv_x1 x40_out (.A(s_x4[0]), .Y(y_x4[0]));
  ls_lh_cc_x4 x41 (.A(a_x4[1]), .Y(s_x4[1]));
  hv_inv_x1 x41_out (.A(s_x4[1]), .Y(y_x4[1]));
  ls_lh_cc_x4 x42 (.A(a_x4[2]), .Y(s_x4[2]));
  hv_inv_x1 x42_out (.A(s_x4[2]), .Y(y_x4[2]));
  ls_lh_cc_x4 x43 (.A(a_x4[3]), .Y(s_x4[3]));
  hv_inv_x1 x43_out (.A(s_x4[3]), .Y(y_x4[3]));

  ls_lh_cm_x1 cm0 (.A(a_cm[0]), .Y(s_cm[0]));
  iso_lo_x1 cm0_iso (.A(s_cm[0]), .ISO(iso), .Y(y_cm[0]));
  ls_lh_cm_x1 cm1 (.A(a_cm[1]), .Y(s_cm[1]));
  iso_lo_x1 cm1_iso (.A(s_cm[1]), .ISO(iso), .Y(y_cm[1]));
  ls_lh_cm_x1 cm2 (.A(a_cm[2]), .Y(s_cm[2]));
  iso_lo_x1 cm2_iso (.A(s_cm[2]), .ISO(iso), .Y(y_cm[2]));
  ls_lh_cm_x1 cm3 (.A(a_cm[3]), .Y(s_cm[3]));
  iso_lo_x1 cm3_iso (.A(s_cm[3]), .ISO(iso), .Y(y_cm[3]));

  hv_buf_x2 buf0 (.A(a_buf[0]), .Y(y_buf[0]));
  hv_buf_x2 buf1 (.A(a_buf[1]), .Y(y_buf[1]));
  hv_buf_x2 buf2 (.A(a_buf[2]), .Y(y_buf[2]));
  hv_buf_x2 buf3 (.A(a_buf[3]), .Y(y_buf[3]));

  ls_hl_x1 hl0 (.A(a_hl[0]), .Y(y_hl[0]));
  ls_hl_x1 hl1 (.A(a_hl[1]), .Y(y_hl[1]));
  ls_hl_x1 hl2 (.A(a_hl[2]), .Y(y_hl[2]));
  ls_hl_x1 hl3 (.A(a_hl[3]), .Y(y_hl[3]));

  hv_tie tie0 (.HI(y_hi), .LO(y_lo));
endmodule
