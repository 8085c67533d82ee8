// reg1x2: behavioural model with specify delays (eslice specification,
// section 6), written by char/verilog_model.py from the Liberty file
// reg1x2_typ_1p20V_25C.lib: the typ corner (mos_tt, 1.20 V, 25 C), single values,
// at input slew 0.3294 ns and load 0.039 pF (the middle point of its tables);
// setup, hold and width at D and E slew 0.3294 ns.
// Function: Q follows D while E is high and holds while E is low.
// eslice-specify: corner typ library reg1x2_typ_1p20V_25C slew 0.3294 load 0.039
`timescale 1ns/1ps
module reg1x2 (D, E, Q);
  input [1:0] D;
  input E;
  output [1:0] Q;
  reg1x2_bit0 b0 (.D(D[0]), .E(E), .Q(Q[0]));
  reg1x2_bit1 b1 (.D(D[1]), .E(E), .Q(Q[1]));
endmodule
`celldefine
module reg1x2_bit0 (D, E, Q);
  // eslice-pins: D=D[0] E=E Q=Q[0]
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
    (D => Q) = (0.50806, 0.538183);
    (posedge E => (Q : D)) = (0.476857, 0.504752);
    $setuphold(negedge E, posedge D, 0.450526, -0.370153, notifier);
    $setuphold(negedge E, negedge D, 0.46915, -0.407203, notifier);
    $width(posedge E, 0.33107, 0, notifier);
  endspecify
endmodule
`endcelldefine
`celldefine
module reg1x2_bit1 (D, E, Q);
  // eslice-pins: D=D[1] E=E Q=Q[1]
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
    (D => Q) = (0.518701, 0.548128);
    (posedge E => (Q : D)) = (0.484004, 0.511784);
    $setuphold(negedge E, posedge D, 0.462703, -0.38233, notifier);
    $setuphold(negedge E, negedge D, 0.478327, -0.418675, notifier);
    $width(posedge E, 0.33107, 0, notifier);
  endspecify
endmodule
`endcelldefine
