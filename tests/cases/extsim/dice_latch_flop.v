// Test input of tests/32_extsim.test: a wrong model of dice_latch.  Its
// output Q takes D only at the rising edge of E (a flip-flop), so it does
// not follow D while E stays high; the extracted latch does, and check
// 7.3 must FAIL on those samples.
module dice_latch (D, E, Q);
    input D, E;
    output Q;
    reg q;
    always @(posedge E) q <= D;
    assign Q = q;
endmodule
