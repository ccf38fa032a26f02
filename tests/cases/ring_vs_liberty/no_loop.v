// ----------------------------------------------------------------------------
// no_loop.v  ring_su_dlxtp_1 with its loop left open
// ----------------------------------------------------------------------------
// The enable stage takes D from the tie, so ring5 drives nothing.
module ring_su_dlxtp_1 (enable, divided);
  input enable;
  output divided;
  wire div1;
  wire div1_d;
  wire div1_m;
  wire div2;
  wire div2_d;
  wire div2_m;
  wire div3;
  wire div3_d;
  wire div3_m;
  wire div4;
  wire div4_d;
  wire div4_m;
  wire div5;
  wire div5_d;
  wire div5_m;
  wire div6;
  wire div6_d;
  wire div6_m;
  wire div7;
  wire div7_d;
  wire div7_m;
  wire div8_d;
  wire div8_m;
  wire hi;
  wire ring0;
  wire ring1;
  wire ring2;
  wire ring3;
  wire ring4;
  wire ring5;
  wire tap;

  su_dlrtp_1 stage0 (.D(hi), .GATE(hi), .Q(ring0), .RESET_B(enable));
  su_dlxtp_1 stage1 (.D(ring0), .GATE(hi), .Q(ring1));
  su_dlxtp_1 stage2 (.D(ring1), .GATE(hi), .Q(ring2));
  su_dlxtp_1 stage3 (.D(ring2), .GATE(hi), .Q(ring3));
  su_dlxtp_1 stage4 (.D(ring3), .GATE(hi), .Q(ring4));
  su_inv_1 stage5 (.A(ring4), .Y(ring5));
  su_conb_1 tie (.HI(hi), .LO());
  su_inv_1 buffer (.A(ring0), .Y(tap));
  su_dlxtn_1 div1_master (.D(div1_d), .GATE_N(tap), .Q(div1_m));
  su_dlxtp_1 div1_slave (.D(div1_m), .GATE(tap), .Q(div1));
  su_inv_1 div1_invert (.A(div1), .Y(div1_d));
  su_dlxtn_1 div2_master (.D(div2_d), .GATE_N(div1), .Q(div2_m));
  su_dlxtp_1 div2_slave (.D(div2_m), .GATE(div1), .Q(div2));
  su_inv_1 div2_invert (.A(div2), .Y(div2_d));
  su_dlxtn_1 div3_master (.D(div3_d), .GATE_N(div2), .Q(div3_m));
  su_dlxtp_1 div3_slave (.D(div3_m), .GATE(div2), .Q(div3));
  su_inv_1 div3_invert (.A(div3), .Y(div3_d));
  su_dlxtn_1 div4_master (.D(div4_d), .GATE_N(div3), .Q(div4_m));
  su_dlxtp_1 div4_slave (.D(div4_m), .GATE(div3), .Q(div4));
  su_inv_1 div4_invert (.A(div4), .Y(div4_d));
  su_dlxtn_1 div5_master (.D(div5_d), .GATE_N(div4), .Q(div5_m));
  su_dlxtp_1 div5_slave (.D(div5_m), .GATE(div4), .Q(div5));
  su_inv_1 div5_invert (.A(div5), .Y(div5_d));
  su_dlxtn_1 div6_master (.D(div6_d), .GATE_N(div5), .Q(div6_m));
  su_dlxtp_1 div6_slave (.D(div6_m), .GATE(div5), .Q(div6));
  su_inv_1 div6_invert (.A(div6), .Y(div6_d));
  su_dlxtn_1 div7_master (.D(div7_d), .GATE_N(div6), .Q(div7_m));
  su_dlxtp_1 div7_slave (.D(div7_m), .GATE(div6), .Q(div7));
  su_inv_1 div7_invert (.A(div7), .Y(div7_d));
  su_dlxtn_1 div8_master (.D(div8_d), .GATE_N(div7), .Q(div8_m));
  su_dlxtp_1 div8_slave (.D(div8_m), .GATE(div7), .Q(divided));
  su_inv_1 div8_invert (.A(divided), .Y(div8_d));
endmodule

