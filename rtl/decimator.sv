// =============================================================================
// decimator.sv  Sinc3 decimator by 64 of the ring flags
// =============================================================================

`timescale 1ns / 1ps

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] xa,
    input  logic [14:0] xb,
    output logic [15:0] dout,
    output logic        valid
);

    // Sinc3 by 64 has a DC gain of 64^3 = 2^18. With |step| <= 15 a word is at
    // most 15 * 2^18 = 3,932,160 < 2^22 in magnitude, so 23-bit two's complement
    // holds every word. The integrators wrap modulo 2^23 and the combs undo the
    // wrap. The output keeps bits 22 to 7 (floor of the word / 128), at most
    // 30,720 in magnitude, so it never overflows 16 bits.
    localparam int WIDTH   = 23;
    localparam int SHIFT   = 7;
    localparam int WAKE    = 10;

    // -------------------------------------------------------------------------
    // Flag counts
    // -------------------------------------------------------------------------

    function automatic logic [3:0] count(input logic [14:0] flags);
        count = 4'd0;
        for (int i = 0; i < 15; i++)
            count = count + {3'b000, flags[i]};
    endfunction

    logic signed [4:0]       difference;
    logic signed [WIDTH-1:0] step;

    assign difference = $signed({1'b0, count(xa)}) - $signed({1'b0, count(xb)});
    assign step       = WIDTH'(difference);

    // -------------------------------------------------------------------------
    // Wake timer
    // -------------------------------------------------------------------------

    // The timer holds the integrators for the first 10 clocks after rst_n
    // rises, while the analog path settles. The taps release rst_n two clocks
    // after en at the earliest, so the hold never ends before 1 us after en.
    // It also drops the flags of the first clock, which the taps compare
    // against their cleared registers. The first valid word follows 192 clocks
    // (19.2 us) after the hold.
    logic [3:0] wake;
    logic       run;

    assign run = (wake == 4'(WAKE));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            wake <= '0;
        else if (!run)
            wake <= wake + 4'd1;

    // -------------------------------------------------------------------------
    // Integrators at the clock rate
    // -------------------------------------------------------------------------

    // The three adders are chained within one clock, so the combs take each
    // word on the edge that samples its last step, without pipeline latency.
    logic signed [WIDTH-1:0] integral1, integral2, integral3;
    logic signed [WIDTH-1:0] next1, next2, next3;

    assign next1 = integral1 + step;
    assign next2 = integral2 + next1;
    assign next3 = integral3 + next2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integral1 <= '0;
            integral2 <= '0;
            integral3 <= '0;
        end else if (run) begin
            integral1 <= next1;
            integral2 <= next2;
            integral3 <= next3;
        end

    // -------------------------------------------------------------------------
    // Decimation phase
    // -------------------------------------------------------------------------

    // tick is high through the clock before each 64th step, and opens the comb
    // clock gate for the edge that samples that step.
    logic [5:0] phase;
    logic       tick;
    logic [1:0] words;

    assign tick = run && (phase == 6'd63);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            phase <= '0;
        else if (run)
            phase <= phase + 6'd1;

    // The first two words still hold the cleared history of the combs.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            words <= '0;
            valid <= 1'b0;
        end else begin
            valid <= tick && (words == 2'd2);
            if (tick && words != 2'd2)
                words <= words + 2'd1;
        end

    // -------------------------------------------------------------------------
    // Combs at the output rate
    // -------------------------------------------------------------------------

    // The kit's latch clock gate passes one clock edge in 64 to the comb
    // registers and the output word.
    logic comb_clk;

    sg13g2_lgcp_1 comb_gate (
        .GCLK (comb_clk),
        .CLK  (clk),
        .GATE (tick)
    );

    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;

    assign comb1 = next3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge comb_clk or negedge rst_n)
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            dout   <= '0;
        end else begin
            delay1 <= next3;
            delay2 <= comb1;
            delay3 <= comb2;
            dout   <= comb3[WIDTH-1:SHIFT];
        end

endmodule
