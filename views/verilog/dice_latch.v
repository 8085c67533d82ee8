// dice_latch: behavioural model with specify delays (eslice specification,
// section 6), written by char/verilog_model.py from the Liberty file
// dice_latch_typ_1p20V_25C.lib: the typ corner (mos_tt, 1.20 V, 25 C), single values,
// at input slew 0.0186 ns and load 0.039 pF (points of its tables);
// setup, hold and width at D and E slew 0.0186 ns.
// Function: Q follows D while E is high and holds while E is low.
// eslice-specify: corner typ library dice_latch_typ_1p20V_25C slew 0.0186 load 0.039
`timescale 1ns/1ps
`celldefine
module dice_latch (D, E, Q);
  // eslice-pins: D=D E=E Q=Q
  input D;
  input E;
  output Q;
  reg notifier;
  reg iq;
  always @(E or D)
    if (E === 1'b1) iq = D;
    else if (E !== 1'b0 && iq !== D) iq = 1'bx;
  always @(notifier) iq = 1'bx;
  buf (Q, iq);
  specify
    (D => Q) = (0.342535, 0.390211);
    (posedge E => (Q : D)) = (0.316786, 0.342767);
    $setuphold(negedge E, posedge D, 0.140429, -0.139936, notifier);
    $setuphold(negedge E, negedge D, 0.167266, -0.166774, notifier);
    $width(posedge E, 0.11474, 0, notifier);
  endspecify
endmodule
`endcelldefine
