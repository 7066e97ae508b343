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
    localparam int WAKE    = 6;
    localparam int BLOCK   = 4;

    // -------------------------------------------------------------------------
    // Flag counts
    // -------------------------------------------------------------------------

    // Eleven full adders in a tree count the fifteen flags.
    function automatic logic [1:0] full_add(input logic a, input logic b, input logic c);
        full_add = {(a & b) | (c & (a ^ b)), a ^ b ^ c};
    endfunction

    function automatic logic [3:0] count(input logic [14:0] flags);
        logic [1:0] s0, s1, s2, s3, s4, t0, t1, u0, u1, u2, v0;
        s0 = full_add(flags[0],  flags[1],  flags[2]);
        s1 = full_add(flags[3],  flags[4],  flags[5]);
        s2 = full_add(flags[6],  flags[7],  flags[8]);
        s3 = full_add(flags[9],  flags[10], flags[11]);
        s4 = full_add(flags[12], flags[13], flags[14]);
        t0 = full_add(s0[0], s1[0], s2[0]);
        t1 = full_add(s3[0], s4[0], t0[0]);
        u0 = full_add(s0[1], s1[1], s2[1]);
        u1 = full_add(s3[1], s4[1], t0[1]);
        u2 = full_add(u0[0], u1[0], t1[1]);
        v0 = full_add(u0[1], u1[1], u2[1]);
        count = {v0, u2[0], t1[0]};
    endfunction

    logic signed [4:0] difference;
    logic signed [4:0] step;
    logic              run;

    assign difference = $signed({1'b0, count(xa)}) - $signed({1'b0, count(xb)});
    assign step       = run ? difference : 5'sd0;

    // -------------------------------------------------------------------------
    // Phase and wake timer
    // -------------------------------------------------------------------------

    // The slot and block counters start 6 clocks short of a wrap, so together
    // they are the wake timer. run rises on the first wrap, and the step of
    // edge 7 is the first integrated. The taps release rst_n 0.35 to 0.55 us
    // after en, so that step covers the clock period that ends 1.0 to 1.2 us
    // after en, when the analog path has settled at every corner (0.78 us at
    // the latest). The hold also drops the flags of the first clock, which the
    // taps compare against their cleared registers.
    localparam logic [5:0] START = 6'(64 - WAKE);

    logic [1:0] slot;
    logic [3:0] block_count;
    logic       last_slot;
    logic       tick;

    assign last_slot = (slot == 2'(BLOCK - 1));
    assign tick      = run && last_slot && (block_count == 4'd15);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            slot <= START[1:0];
        else
            slot <= slot + 2'd1;

    // -------------------------------------------------------------------------
    // Clock gates
    // -------------------------------------------------------------------------

    // Everything but the slot counter and valid runs on gated clocks. Each held
    // step register takes one edge in four, the integrators the last edge of
    // each block and the combs one edge in 64.
    logic [2:0] hold_clk;
    logic       block_clk;
    logic       comb_clk;

    sg13g2_lgcp_1 hold_gate0 (
        .GCLK (hold_clk[0]),
        .CLK  (clk),
        .GATE (slot == 2'd0)
    );

    sg13g2_lgcp_1 hold_gate1 (
        .GCLK (hold_clk[1]),
        .CLK  (clk),
        .GATE (slot == 2'd1)
    );

    sg13g2_lgcp_1 hold_gate2 (
        .GCLK (hold_clk[2]),
        .CLK  (clk),
        .GATE (slot == 2'd2)
    );

    sg13g2_lgcp_1 block_gate (
        .GCLK (block_clk),
        .CLK  (clk),
        .GATE (last_slot)
    );

    sg13g2_lgcp_1 comb_gate (
        .GCLK (comb_clk),
        .CLK  (clk),
        .GATE (tick)
    );

    // -------------------------------------------------------------------------
    // Block counter and run flag
    // -------------------------------------------------------------------------

    always_ff @(posedge block_clk or negedge rst_n)
        if (!rst_n) begin
            block_count <= START[5:2];
            run         <= 1'b0;
        end else begin
            block_count <= block_count + 4'd1;
            if (block_count == 4'd15)
                run <= 1'b1;
        end

    // -------------------------------------------------------------------------
    // Held steps
    // -------------------------------------------------------------------------

    logic signed [4:0] held0, held1, held2;

    always_ff @(posedge hold_clk[0] or negedge rst_n)
        if (!rst_n)
            held0 <= '0;
        else
            held0 <= step;

    always_ff @(posedge hold_clk[1] or negedge rst_n)
        if (!rst_n)
            held1 <= '0;
        else
            held1 <= step;

    always_ff @(posedge hold_clk[2] or negedge rst_n)
        if (!rst_n)
            held2 <= '0;
        else
            held2 <= step;

    // -------------------------------------------------------------------------
    // Block filter
    // -------------------------------------------------------------------------

    // Sinc3 by 64 is the cube of a four-step boxcar followed by sinc3 by 16 at
    // the block rate. The boxcar cube has the taps 1 3 6 10 12 12 10 6 3 1, and
    // each block's four steps add to three block outputs: this one (near), the
    // next (carry) and the one after (late), which joins carry a block later.
    // block_in is at most 15 * 64 = 960 in magnitude, so 11 bits hold every
    // sum. The steps reach these sums only in the block's last clock, so the
    // adders behind them settle twice a block.
    logic signed [4:0]  first, second, third, fourth;
    logic signed [10:0] near, carry, carry_held, block_in;
    logic signed [6:0]  late, late_held;

    assign first  = last_slot ? held0 : 5'sd0;
    assign second = last_slot ? held1 : 5'sd0;
    assign third  = last_slot ? held2 : 5'sd0;
    assign fourth = last_slot ? step  : 5'sd0;

    assign near     = 11'sd10 * first + 11'sd6 * second + 11'sd3 * third + 11'(fourth);
    assign carry    = 11'sd6 * first + 11'sd10 * second + 11'sd12 * third + 11'sd12 * fourth
                    + 11'(late_held);
    assign late     = 7'(third) + 7'sd3 * fourth;
    assign block_in = near + carry_held;

    always_ff @(posedge block_clk or negedge rst_n)
        if (!rst_n) begin
            carry_held <= '0;
            late_held  <= '0;
        end else begin
            carry_held <= carry;
            late_held  <= late;
        end

    // -------------------------------------------------------------------------
    // Integrators at the block rate
    // -------------------------------------------------------------------------

    // The three adders are chained within one clock, so the combs take each
    // word on the edge that samples its last step, without pipeline latency.
    logic signed [WIDTH-1:0] integral1, integral2, integral3;
    logic signed [WIDTH-1:0] next1, next2, next3;

    assign next1 = integral1 + WIDTH'(block_in);
    assign next2 = integral2 + next1;
    assign next3 = integral3 + next2;

    always_ff @(posedge block_clk or negedge rst_n)
        if (!rst_n) begin
            integral1 <= '0;
            integral2 <= '0;
            integral3 <= '0;
        end else begin
            integral1 <= next1;
            integral2 <= next2;
            integral3 <= next3;
        end

    // -------------------------------------------------------------------------
    // Word count and strobe
    // -------------------------------------------------------------------------

    // The first two words still hold the cleared history of the combs.
    logic [1:0] words;

    always_ff @(posedge comb_clk or negedge rst_n)
        if (!rst_n)
            words <= '0;
        else if (words != 2'd2)
            words <= words + 2'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            valid <= 1'b0;
        else
            valid <= tick && (words == 2'd2);

    // -------------------------------------------------------------------------
    // Combs at the output rate
    // -------------------------------------------------------------------------

    // The comb input is held at zero outside the clock before each 64th step,
    // so the subtractors settle twice a word.
    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;

    assign sample = tick ? next3 : '0;

    assign comb1 = sample - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge comb_clk or negedge rst_n)
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            dout   <= '0;
        end else begin
            delay1 <= sample;
            delay2 <= comb1;
            delay3 <= comb2;
            dout   <= comb3[WIDTH-1:SHIFT];
        end

endmodule
