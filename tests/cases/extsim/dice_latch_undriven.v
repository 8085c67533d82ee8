// Test input of tests/32_extsim.test: a model of dice_latch whose output
// Q is never driven, so every Verilog sample reads z; check 7.3 must FAIL
// on a z (or x) sample, never count it as a value.
module dice_latch (D, E, Q);
    input D, E;
    output Q;
endmodule
