// =============================================================================
// tb_sndr.sv  Model and decimator under a sine input
// =============================================================================

// Prints every valid output word of the decimator as a signed decimal, one a
// line, until WORDS words. The tone is AMPLITUDE volts of vid at TONE_HZ,
// updated every STEP_NS, and the model's noise file comes with +noise=FILE.

`timescale 1ns / 1ps

module tb_sndr #(
    parameter real A0        = 2.101153e6,
    parameter real A1        = 2.206225e6,
    parameter real A2        = -3.504694e5,
    parameter real A3        = -1.018991e5,
    parameter real B0        = 2.101332e6,
    parameter real B1        = -2.217790e6,
    parameter real B2        = -3.577208e5,
    parameter real B3        = 3.835694e5,
    parameter real PULL_HZ   = 183.0,
    parameter real TONE_HZ   = 3852.84423828125,
    parameter real AMPLITUDE = 0.1,
    parameter real STEP_NS   = 10.0,
    parameter int  WORDS     = 4200
);

    localparam real TWO_PI = 6.283185307179586;

    logic        clk = 1'b0;
    logic        en  = 1'b0;
    logic        rst_n;
    logic [14:0] xa, xb;
    logic [15:0] dout;
    logic        valid;
    real         vid = 0.0;

    vco_model #(
        .A0(A0), .A1(A1), .A2(A2), .A3(A3),
        .B0(B0), .B1(B1), .B2(B2), .B3(B3),
        .PULL_HZ(PULL_HZ), .STEP_NS(STEP_NS)
    ) model (
        .clk(clk), .en(en), .vid(vid), .rst_n(rst_n), .xa(xa), .xb(xb)
    );

    decimator decimator (
        .clk(clk), .rst_n(rst_n), .xa(xa), .xb(xb), .dout(dout), .valid(valid)
    );

    always #50 clk = ~clk;

    // tone
    always #(STEP_NS) vid = AMPLITUDE * $sin(TWO_PI * TONE_HZ * $realtime * 1.0e-9);

    // words
    int words = 0;

    always @(posedge clk)
        if (valid === 1'b1) begin
            $display("%0d", $signed(dout));
            words = words + 1;
            if (words == WORDS) $finish;
        end else if (rst_n === 1'b1 && ^{valid, dout} === 1'bx)
            $fatal(1, "tb_sndr: unknown decimator output at %t", $time);

    initial #230 en = 1'b1;

endmodule
