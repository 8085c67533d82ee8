    // Test input of tests/32_extsim.test: lines that the test puts before
    // the last "endmodule" of a copy of the built Verilog model of
    // dice_latch.  The model then prints one line of its own in the
    // Verilog run, which check 7.3 does not know: the check must FAIL,
    // naming the line.
    initial $display("dice_latch model: ready");
