* Written by `python -m sprit.blocknet` from sprit_demo.v; do not edit.
.SUBCKT sprit_demo START STOP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 EN T0 T1 T2 T3 DCO_OUT REF_EN REF_OUT VDD VSS
Xdco_bias T0 T1 T2 T3 vbn vbp VDD VSS sprit_dco_bias
Xdco_0 ring_6 EN T0 T1 T2 T3 ring_0 vbn vbp VDD VSS sprit_dco_start
Xdco_1 ring_0 T0 T1 T2 T3 ring_1 vbn vbp VDD VSS sprit_dco_stage
Xdco_2 ring_1 T0 T1 T2 T3 ring_2 vbn vbp VDD VSS sprit_dco_stage
Xdco_3 ring_2 T0 T1 T2 T3 ring_3 vbn vbp VDD VSS sprit_dco_stage
Xdco_4 ring_3 T0 T1 T2 T3 ring_4 vbn vbp VDD VSS sprit_dco_stage
Xdco_5 ring_4 T0 T1 T2 T3 ring_5 vbn vbp VDD VSS sprit_dco_stage
Xdco_6 ring_5 T0 T1 T2 T3 ring_6 vbn vbp VDD VSS sprit_dco_stage
Xdco_tap DCO_OUT ring_6 VDD VSS sg13g2_buf_2
Xref_0_gate ref_0 ref_6 REF_EN VDD VSS sg13g2_nand2_1
Xref_1_gate ref_1 ref_0 VDD VSS sg13g2_inv_1
Xref_2_gate ref_2 ref_1 VDD VSS sg13g2_inv_1
Xref_3_gate ref_3 ref_2 VDD VSS sg13g2_inv_1
Xref_4_gate ref_4 ref_3 VDD VSS sg13g2_inv_1
Xref_5_gate ref_5 ref_4 VDD VSS sg13g2_inv_1
Xref_6_gate ref_6 ref_5 VDD VSS sg13g2_inv_1
Xref_tap REF_OUT ref_6 VDD VSS sg13g2_buf_2
Xdelay_0 START tap_0 VDD VSS sprit_tdc_delay
Xdelay_1 tap_0 tap_1 VDD VSS sprit_tdc_delay
Xdelay_2 tap_1 tap_2 VDD VSS sprit_tdc_delay
Xdelay_3 tap_2 tap_3 VDD VSS sprit_tdc_delay
Xdelay_4 tap_3 tap_4 VDD VSS sprit_tdc_delay
Xdelay_5 tap_4 tap_5 VDD VSS sprit_tdc_delay
Xdelay_6 tap_5 tap_6 VDD VSS sprit_tdc_delay
Xdelay_7 tap_6 tap_7 VDD VSS sprit_tdc_delay
Xdelay_8 tap_7 tap_8 VDD VSS sprit_tdc_delay
Xdelay_9 tap_8 tap_9 VDD VSS sprit_tdc_delay
Xdelay_10 tap_9 tap_10 VDD VSS sprit_tdc_delay
Xdelay_11 tap_10 tap_11 VDD VSS sprit_tdc_delay
Xdelay_12 tap_11 tap_12 VDD VSS sprit_tdc_delay
Xdelay_13 tap_12 tap_13 VDD VSS sprit_tdc_delay
Xdelay_14 tap_13 tap_14 VDD VSS sprit_tdc_delay
Xdelay_15 tap_14 tap_15 VDD VSS sprit_tdc_delay
Xsample_0 Q0 stop_clock tap_0 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_1 Q1 stop_clock tap_1 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_2 Q2 stop_clock tap_2 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_3 Q3 stop_clock tap_3 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_4 Q4 stop_clock tap_4 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_5 Q5 stop_clock tap_5 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_6 Q6 stop_clock tap_6 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_7 Q7 stop_clock tap_7 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_8 Q8 stop_clock tap_8 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_9 Q9 stop_clock tap_9 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_10 Q10 stop_clock tap_10 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_11 Q11 stop_clock tap_11 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_12 Q12 stop_clock tap_12 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_13 Q13 stop_clock tap_13 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_14 Q14 stop_clock tap_14 reset_high VDD VSS sg13g2_dfrbpq_1
Xsample_15 Q15 stop_clock tap_15 reset_high VDD VSS sg13g2_dfrbpq_1
Xstop_driver STOP stop_clock VDD VSS sprit_clkdrv_8
Xreset_tie reset_high VDD VSS sg13g2_tiehi
.ENDS
