// Seven-stage DCO with its bias, a kit reference ring, and a sixteen-stage delay line sampled by kit flip-flops.
module sprit_demo (START, STOP, Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9, Q10, Q11, Q12, Q13, Q14, Q15,
                   EN, T0, T1, T2, T3, DCO_OUT, REF_EN, REF_OUT);
  input START;
  input STOP;
  output Q0;
  output Q1;
  output Q2;
  output Q3;
  output Q4;
  output Q5;
  output Q6;
  output Q7;
  output Q8;
  output Q9;
  output Q10;
  output Q11;
  output Q12;
  output Q13;
  output Q14;
  output Q15;
  input EN;
  input T0;
  input T1;
  input T2;
  input T3;
  output DCO_OUT;
  input REF_EN;
  output REF_OUT;

  wire vbn, vbp;
  wire ring_0, ring_1, ring_2, ring_3, ring_4, ring_5, ring_6;
  wire ref_0, ref_1, ref_2, ref_3, ref_4, ref_5, ref_6;
  wire stop_clock;
  wire reset_high;
  wire tap_0, tap_1, tap_2, tap_3, tap_4, tap_5, tap_6, tap_7, tap_8, tap_9, tap_10, tap_11, tap_12, tap_13, tap_14, tap_15;

  // DCO
  sprit_dco_bias dco_bias (.T0(T0), .T1(T1), .T2(T2), .T3(T3), .VBN(vbn), .VBP(vbp));
  sprit_dco_start dco_0 (.A(ring_6), .EN(EN), .T0(T0), .T1(T1), .T2(T2), .T3(T3), .Y(ring_0), .VBN(vbn), .VBP(vbp));
  sprit_dco_stage dco_1 (.A(ring_0), .T0(T0), .T1(T1), .T2(T2), .T3(T3), .Y(ring_1), .VBN(vbn), .VBP(vbp));
  sprit_dco_stage dco_2 (.A(ring_1), .T0(T0), .T1(T1), .T2(T2), .T3(T3), .Y(ring_2), .VBN(vbn), .VBP(vbp));
  sprit_dco_stage dco_3 (.A(ring_2), .T0(T0), .T1(T1), .T2(T2), .T3(T3), .Y(ring_3), .VBN(vbn), .VBP(vbp));
  sprit_dco_stage dco_4 (.A(ring_3), .T0(T0), .T1(T1), .T2(T2), .T3(T3), .Y(ring_4), .VBN(vbn), .VBP(vbp));
  sprit_dco_stage dco_5 (.A(ring_4), .T0(T0), .T1(T1), .T2(T2), .T3(T3), .Y(ring_5), .VBN(vbn), .VBP(vbp));
  sprit_dco_stage dco_6 (.A(ring_5), .T0(T0), .T1(T1), .T2(T2), .T3(T3), .Y(ring_6), .VBN(vbn), .VBP(vbp));
  sg13g2_buf_2 dco_tap (.A(ring_6), .X(DCO_OUT));

  // reference ring
  sg13g2_nand2_1 ref_0_gate (.A(ref_6), .B(REF_EN), .Y(ref_0));
  sg13g2_inv_1 ref_1_gate (.A(ref_0), .Y(ref_1));
  sg13g2_inv_1 ref_2_gate (.A(ref_1), .Y(ref_2));
  sg13g2_inv_1 ref_3_gate (.A(ref_2), .Y(ref_3));
  sg13g2_inv_1 ref_4_gate (.A(ref_3), .Y(ref_4));
  sg13g2_inv_1 ref_5_gate (.A(ref_4), .Y(ref_5));
  sg13g2_inv_1 ref_6_gate (.A(ref_5), .Y(ref_6));
  sg13g2_buf_2 ref_tap (.A(ref_6), .X(REF_OUT));

  // delay line
  sprit_tdc_delay delay_0 (.A(START), .Y(tap_0));
  sprit_tdc_delay delay_1 (.A(tap_0), .Y(tap_1));
  sprit_tdc_delay delay_2 (.A(tap_1), .Y(tap_2));
  sprit_tdc_delay delay_3 (.A(tap_2), .Y(tap_3));
  sprit_tdc_delay delay_4 (.A(tap_3), .Y(tap_4));
  sprit_tdc_delay delay_5 (.A(tap_4), .Y(tap_5));
  sprit_tdc_delay delay_6 (.A(tap_5), .Y(tap_6));
  sprit_tdc_delay delay_7 (.A(tap_6), .Y(tap_7));
  sprit_tdc_delay delay_8 (.A(tap_7), .Y(tap_8));
  sprit_tdc_delay delay_9 (.A(tap_8), .Y(tap_9));
  sprit_tdc_delay delay_10 (.A(tap_9), .Y(tap_10));
  sprit_tdc_delay delay_11 (.A(tap_10), .Y(tap_11));
  sprit_tdc_delay delay_12 (.A(tap_11), .Y(tap_12));
  sprit_tdc_delay delay_13 (.A(tap_12), .Y(tap_13));
  sprit_tdc_delay delay_14 (.A(tap_13), .Y(tap_14));
  sprit_tdc_delay delay_15 (.A(tap_14), .Y(tap_15));

  // sampling flip-flops
  sg13g2_dfrbpq_1 sample_0 (.D(tap_0), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q0));
  sg13g2_dfrbpq_1 sample_1 (.D(tap_1), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q1));
  sg13g2_dfrbpq_1 sample_2 (.D(tap_2), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q2));
  sg13g2_dfrbpq_1 sample_3 (.D(tap_3), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q3));
  sg13g2_dfrbpq_1 sample_4 (.D(tap_4), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q4));
  sg13g2_dfrbpq_1 sample_5 (.D(tap_5), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q5));
  sg13g2_dfrbpq_1 sample_6 (.D(tap_6), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q6));
  sg13g2_dfrbpq_1 sample_7 (.D(tap_7), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q7));
  sg13g2_dfrbpq_1 sample_8 (.D(tap_8), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q8));
  sg13g2_dfrbpq_1 sample_9 (.D(tap_9), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q9));
  sg13g2_dfrbpq_1 sample_10 (.D(tap_10), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q10));
  sg13g2_dfrbpq_1 sample_11 (.D(tap_11), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q11));
  sg13g2_dfrbpq_1 sample_12 (.D(tap_12), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q12));
  sg13g2_dfrbpq_1 sample_13 (.D(tap_13), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q13));
  sg13g2_dfrbpq_1 sample_14 (.D(tap_14), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q14));
  sg13g2_dfrbpq_1 sample_15 (.D(tap_15), .CLK(stop_clock), .RESET_B(reset_high), .Q(Q15));

  // STOP clock driver and reset tie
  sprit_clkdrv_8 stop_driver (.A(STOP), .X(stop_clock));
  sg13g2_tiehi reset_tie (.L_HI(reset_high));
endmodule
