// =============================================================================
// activity_tb.sv  Routed decimator at mid-scale for switching activity
// =============================================================================

`timescale 1ns / 1ps

module activity_tb;

    localparam real PERIOD = 100.0;
    localparam int  START  = 300;
    localparam int  CLOCKS = 640;

    // Both rings at 1.8 MHz make 5.4 of their 30 transitions a period in each
    // 100 ns sample, counted here in tenths. Ring B starts half a transition
    // ahead, so the two counts differ in some samples.
    localparam int  STEP   = 54;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] xa = '0, xb = '0;
    logic [15:0] dout;
    logic        valid;
    int          ring_a = 0, ring_b = 5;

    always #(PERIOD / 2) clk = ~clk;

    decimator dut (
        .clk   (clk),
        .rst_n (rst_n),
        .xa    (xa),
        .xb    (xb),
        .dout  (dout),
        .valid (valid)
    );

    function automatic logic [14:0] flags(input int first, input int last);
        flags = '0;
        for (int number = first / 10 + 1; number <= last / 10; number++)
            flags[number % 15] = 1'b1;
    endfunction

    // flags change a little after each rising edge, as from the tap registers
    always @(posedge clk) begin
        #1;
        xa     <= flags(ring_a, ring_a + STEP);
        xb     <= flags(ring_b, ring_b + STEP);
        ring_a <= ring_a + STEP;
        ring_b <= ring_b + STEP;
    end

    initial begin
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (START) @(posedge clk);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        repeat (CLOCKS) @(posedge clk);
        $finish;
    end

endmodule
