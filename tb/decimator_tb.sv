// =============================================================================
// decimator_tb.sv  Self-checking decimator bench around the VCO model
// =============================================================================

`timescale 1ns / 1ps

module decimator_tb;

    localparam int    WAKE      = 6;
    localparam int    RATIO     = 64;
    localparam int    TAPS      = 3 * RATIO - 2;
    localparam int    SHIFT     = 7;
    localparam int    FIRST     = WAKE + 3 * RATIO;
    localparam int    REPORTS   = 10;
    localparam real   PERIOD    = 100.0;
    localparam real   AMPLITUDE = 0.19;
    localparam real   TONE      = 5.0e3;
    localparam real   HELD      = -0.18;

    // A second, shorter wake at a held input near -FS checks that each wake
    // starts afresh, and wraps the integrators within its first word.
    localparam int    ASLEEP    = 20;
    localparam int    AWAKE     = 2800;
    localparam int    REWAKE    = 1500;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    real         vid = 0.0;
    logic        tone = 1'b1;
    logic        rst_n;
    logic [14:0] xa, xb;
    logic [15:0] word, dout;
    logic        strobe, valid;

    always #(PERIOD / 2) clk = ~clk;

    vco_model model (
        .clk   (clk),
        .en    (en),
        .vid   (vid),
        .rst_n (rst_n),
        .xa    (xa),
        .xb    (xb)
    );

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
    // Failed checks
    // -------------------------------------------------------------------------

    int failures = 0;
    int checked  = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTS)
            $display("check failed at %0.1f us: %s", $realtime / 1000.0, message);
    endtask

    // -------------------------------------------------------------------------
    // Reference sinc3
    // -------------------------------------------------------------------------

    // The kernel is three 64-sample boxcars convolved, 190 taps.
    int kernel [TAPS];

    initial begin
        int box [RATIO];
        int pair [2 * RATIO - 1];
        foreach (box[i]) box[i] = 1;
        foreach (pair[i]) pair[i] = 0;
        foreach (kernel[i]) kernel[i] = 0;
        foreach (box[i]) foreach (box[j]) pair[i + j] += box[i] * box[j];
        foreach (pair[i]) foreach (box[j]) kernel[i + j] += pair[i] * box[j];
    end

    // The flags and rst_n are read at the falling edge, mid-cycle, and belong to
    // the rising edge that follows. Edge 1 is the first with rst_n high. The
    // flags of edges 1 to 6 fall in the wake hold. Word m takes the steps of
    // edges 7 to 6 + 64 m and is due on the last of them, from word 3 on.
    int steps [$];
    int edge_count = 0;
    int expected   = 0;
    int first_edge = 0;
    logic released = 1'b0;

    function automatic int count(input logic [14:0] flags);
        count = 0;
        for (int i = 0; i < 15; i++)
            count += flags[i];
    endfunction

    function automatic int reference(input int last);
        int sum = 0;
        for (int j = 0; j < TAPS; j++)
            if (last - j >= 0)
                sum += kernel[j] * steps[last - j];
        return sum >>> SHIFT;
    endfunction

    logic [14:0] next_xa, next_xb;
    logic        next_rst_n;

    always @(negedge clk) begin
        next_xa    = xa;
        next_xb    = xb;
        next_rst_n = rst_n;
    end

    // -------------------------------------------------------------------------
    // Checks after each rising edge
    // -------------------------------------------------------------------------

    always @(posedge clk) begin
        logic due;
        due = 1'b0;

        if (next_rst_n !== 1'b1) begin
            if (next_rst_n !== 1'b0 && en)
                fail("rst_n unknown while awake");
            edge_count = 0;
            steps.delete();
        end else begin
            edge_count++;
            released = 1'b1;
            if (edge_count > WAKE) begin
                if ((^{next_xa, next_xb}) === 1'bx)
                    fail("unknown flags after the wake hold");
                steps.push_back(count(next_xa) - count(next_xb));
            end
            if (edge_count >= FIRST && (edge_count - FIRST) % RATIO == 0) begin
                due      = 1'b1;
                expected = reference(edge_count - WAKE - 1);
            end
        end

        #(PERIOD / 4);

        if (!en) begin
            if (valid !== 1'b0 || dout !== '0)
                fail("outputs not held low in power-down");
        end else if (next_rst_n === 1'b0) begin
            if (strobe !== 1'b0 || word !== '0)
                fail("outputs not cleared in reset");
        end else if (next_rst_n === 1'b1) begin
            if ((^{strobe, word}) === 1'bx)
                fail("unknown output after reset");
            if (valid !== strobe || dout !== word)
                fail("gated outputs differ from the decimator's");
            if (strobe !== due)
                fail($sformatf("valid is %b at edge %0d after release", strobe, edge_count));
            if (due && strobe === 1'b1) begin
                checked++;
                if (first_edge == 0)
                    first_edge = edge_count;
                if ($signed(word) != expected)
                    fail($sformatf("word %0d, reference %0d", $signed(word), expected));
            end
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    initial begin
        repeat (ASLEEP) @(posedge clk);
        #1 en = 1'b1;
        repeat (AWAKE) @(posedge clk);
        #1 en = 1'b0;
        tone = 1'b0;
        repeat (ASLEEP) @(posedge clk);
        #1 en = 1'b1;
        repeat (REWAKE) @(posedge clk);
        #1 en = 1'b0;
        repeat (4) @(posedge clk);

        if (!released)
            fail("rst_n never released");
        if (checked == 0)
            fail("no output words");
        $display("%0d words checked", checked);
        $display("first valid word at edge %0d after release (%0.1f us)", first_edge,
                 first_edge * PERIOD / 1000.0);
        $display("failures = %0d", failures);
        $finish;
    end

    always #(PERIOD)
        vid = tone ? AMPLITUDE * $sin(2.0 * 3.141592653589793 * TONE * $realtime * 1.0e-9) : HELD;

endmodule
