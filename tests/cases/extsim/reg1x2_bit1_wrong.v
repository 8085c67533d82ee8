// Test input of tests/32_extsim.test: a wrong model of reg1x2.  Bit 0 is
// right; bit 1 stores D[0] instead of D[1], so only output Q[1] is wrong
// and check 7.3 must FAIL on it.
module reg1x2 (E, D, Q);
    input E;
    input [1:0] D;
    output [1:0] Q;
    reg [1:0] q;
    always @* if (E) q = {D[0], D[0]};
    assign Q = q;
endmodule
