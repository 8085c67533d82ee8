// reg1x2: behavioural model with specify delays (eslice specification,
// section 6), written by char/verilog_model.py from the Liberty file
// reg1x2_typ_1p20V_25C.lib: the typ corner (mos_tt, 1.20 V, 25 C), single values,
// at input slew 0.0186 ns and load 0.039 pF (points of its tables);
// setup, hold and width at D and E slew 0.0186 ns.
// Function: Q follows D while E is high and holds while E is low.
// eslice-specify: corner typ library reg1x2_typ_1p20V_25C slew 0.0186 load 0.039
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
    (D => Q) = (0.345585, 0.394749);
    (posedge E => (Q : D)) = (0.319749, 0.34689);
    $setuphold(negedge E, posedge D, 0.142398, -0.141905, notifier);
    $setuphold(negedge E, negedge D, 0.170706, -0.170214, notifier);
    $width(posedge E, 0.123285, 0, notifier);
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
    (D => Q) = (0.354094, 0.403492);
    (posedge E => (Q : D)) = (0.325943, 0.353285);
    $setuphold(negedge E, posedge D, 0.151259, -0.150767, notifier);
    $setuphold(negedge E, negedge D, 0.178569, -0.178078, notifier);
    $width(posedge E, 0.123285, 0, notifier);
  endspecify
endmodule
`endcelldefine
