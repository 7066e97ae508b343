// =============================================================================
// decimator_reset_tb.sv  Unknown outputs of the decimator after reset
// =============================================================================

`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam int SEED     = 7;
    localparam int DOWN     = 20;
    localparam int HELD     = 5;
    localparam int WAKE     = 6;
    localparam int CLOCKS   = 600;
    localparam int OUTPUTS  = 34;

    logic        clk = 1'b0;
    logic        en;
    logic        rst_n;
    logic [14:0] xa, xb;
    logic [15:0] word, dout;
    logic        strobe, valid;

    always #50 clk = ~clk;

    decimator dut (
        .clk   (clk),
        .rst_n (rst_n),
        .xa    (xa),
        .xb    (xb),
        .dout  (word),
        .valid (strobe)
    );

    decimator_out isolation (
        .en     (en),
        .word   (word),
        .strobe (strobe),
        .dout   (dout),
        .valid  (valid)
    );

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------

    logic [OUTPUTS-1:0] unknown = '0;
    logic               checking = 1'b0;
    logic               gated_only = 1'b0;
    int                 words = 0;

    function automatic logic [OUTPUTS-1:0] undefined(input logic [OUTPUTS-1:0] bits);
        for (int i = 0; i < OUTPUTS; i++)
            undefined[i] = (bits[i] !== 1'b0) && (bits[i] !== 1'b1);
    endfunction

    // Outputs change after rising edges, so they are read at falling edges.
    always @(negedge clk) begin
        if (checking) begin
            if (gated_only)
                unknown |= undefined({17'b0, valid, dout});
            else
                unknown |= undefined({strobe, word, valid, dout});
        end
        if (checking && !gated_only && valid === 1'b1)
            words++;
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    int seed = SEED;

    initial begin
        // power-down with unknown state, inputs and reset
        en    = 1'b0;
        rst_n = 1'bx;
        xa    = 'x;
        xb    = 'x;
        repeat (2) @(posedge clk);
        gated_only = 1'b1;
        checking   = 1'b1;
        repeat (DOWN) @(posedge clk);

        // reset asserted while awake
        #1 en = 1'b1;
        checking = 1'b0;
        rst_n    = 1'b0;
        #1 gated_only = 1'b0;
        checking = 1'b1;
        repeat (HELD) @(posedge clk);

        // synchronous release with unknown flags through the wake hold
        #1 rst_n = 1'b1;
        repeat (WAKE) @(posedge clk);
        for (int i = 0; i < CLOCKS; i++) begin
            #1;
            xa = 15'($random(seed));
            xb = 15'($random(seed));
            @(posedge clk);
        end

        if (words == 0)
            $fatal(1, "no valid word within %0d clocks of release", CLOCKS + WAKE);
        $display("%0d valid words", words);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
