// eslice_block: the two-bit macro reg1x2 as a hard macro in a small
// OpenROAD block, driven by kit standard cells (eslice specification,
// section 7, check 7.11).
//
// Kit flip-flops with asynchronous reset, mapped by synthesis from the
// always blocks below (to sg13g2_dfrbpq_1, the kit's sg13g2_dfrbp_1
// without its QN output), launch the data D[1:0] and the write enable of
// one reg1x2 instance and capture its outputs Q[1:0].
//
// The latch enable E of reg1x2 is a clock pin of the macro (transparent
// while E is high).  For OpenSTA to time the latch (setup and hold of D
// against the closing edge of E, and E to Q), E must carry the clock CLK:
// E = ~CLK & we_q, an AND of the inverted clock with the write enable held
// by a rising-edge flip-flop, which changes only while ~CLK is low, so
// that E has no glitch (OpenSTA's inferred clock-gating checks time this
// gate).  The data flip-flops launch D on the rising edge of CLK; the
// latch opens on the falling edge (D has settled by then: no time is
// borrowed) and closes on the next rising edge; the capture flip-flops
// take Q on that rising edge.
//
// reg1x2 has no Verilog here: synthesis takes it from the macro's Liberty
// (a black box), and the flow from its LEF block and GDS.
module eslice_block (
    input  wire       CLK,
    input  wire       RESET_B,
    input  wire [1:0] DIN,
    input  wire       WE,
    input  wire       INV,
    output wire [1:0] DOUT,
    output wire       PAR
);
    reg  [1:0] d_q;     // data launched into reg1x2
    reg        we_q;    // write enable
    reg  [1:0] q_q;     // reg1x2 outputs captured
    reg        inv_q;
    wire [1:0] q;
    wire       e;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) begin
            d_q   <= 2'b00;
            we_q  <= 1'b0;
            inv_q <= 1'b0;
        end else begin
            d_q   <= DIN;
            we_q  <= WE;
            inv_q <= INV;
        end

    assign e = ~CLK & we_q;

    reg1x2 u_reg (
        .E (e),
        .D (d_q),
        .Q (q)
    );

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) q_q <= 2'b00;
        else          q_q <= q ^ {2{inv_q}};

    assign DOUT = q_q;
    assign PAR  = ^q_q;
endmodule
