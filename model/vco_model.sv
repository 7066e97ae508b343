// =============================================================================
// vco_model.sv  Real-number model of the VCO quantizer
// =============================================================================

// The input voltage vid is a real port (differential input in volts), which
// Icarus 13 takes with -g2012. Each ring's frequency is a cubic in vid,
//
//   f = c0 + c1*vid + c2*vid**2 + c3*vid**3  (Hz),
//
// fitted by measure.model to nine settled DC points of the transistor circuit
// at one corner. The defaults below are its fit at typ on the extracted core
// (signoff sim of the model bench). Ring phase is kept in transitions, 30 to a
// period. Transition n toggles tap n mod 15, at its interpolated time inside
// the integration step.
//
// Frequency noise (Hz, one value for each ring every NOISE_NS) is read from
// the text file named by +noise=FILE. It is a seeded sequence of white and
// flicker frequency noise made by measure.model from .noise estimates. A file
// that ends before the run fails the run. Without +noise the rings are
// silent.
//
// The pull between the rings follows the coupling record at typ (make
// coupling, schematic): a lock range of 0.071 mV of input at 5.16 kHz per mV,
// so a fundamental pull of 0.183 kHz on the differential frequency. The
// differential frequency becomes f_a - f_b - PULL_HZ*sin(2*pi*phi), with phi
// the phase of ring A less ring B in cycles, and each ring takes half.

`timescale 1ns / 1ps

module vco_model #(
    parameter real A0       = 2.101153e6,
    parameter real A1       = 2.206225e6,
    parameter real A2       = -3.504694e5,
    parameter real A3       = -1.018991e5,
    parameter real B0       = 2.101332e6,
    parameter real B1       = -2.217790e6,
    parameter real B2       = -3.577208e5,
    parameter real B3       = 3.835694e5,
    parameter real PULL_HZ  = 183.0,
    parameter real STEP_NS  = 10.0,
    parameter real NOISE_NS = 100.0
) (
    input  logic        clk,
    input  logic        en,
    input  real         vid,
    output logic        rst_n,
    output logic [14:0] xa,
    output logic [14:0] xb
);

    localparam int  STAGES     = 15;
    localparam int  PER_PERIOD = 2 * STAGES;
    localparam real TWO_PI     = 6.283185307179586;

    // ---------------------------------------------------------------------------
    // Tuning curves and noise
    // ---------------------------------------------------------------------------

    function automatic real cubic(input real c0, c1, c2, c3, x);
        return c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    integer noise_file;
    real    noise_a, noise_b;
    int     steps_per_noise;

    initial begin
        string path;
        noise_a = 0.0;
        noise_b = 0.0;
        noise_file = 0;
        steps_per_noise = $rtoi(NOISE_NS / STEP_NS + 0.5);
        if (steps_per_noise < 1 || steps_per_noise * STEP_NS != NOISE_NS)
            $fatal(1, "vco_model: NOISE_NS %g is not a whole number of %g ns steps", NOISE_NS, STEP_NS);
        if ($value$plusargs("noise=%s", path)) begin
            noise_file = $fopen(path, "r");
            if (noise_file == 0) $fatal(1, "vco_model: cannot open noise file %s", path);
        end
    end

    task automatic next_noise();
        int fields;
        if (noise_file == 0) return;
        fields = $fscanf(noise_file, "%f %f\n", noise_a, noise_b);
        if (fields != 2) $fatal(1, "vco_model: noise file ended or is garbled at %t", $time);
    endtask

    // ---------------------------------------------------------------------------
    // Rings
    // ---------------------------------------------------------------------------

    // Rings start from the DC pattern of alternate taps, with the edge at tap 0.
    localparam logic [14:0] START = 15'b010_1010_1010_1010;

    logic [14:0] tap_a, tap_b;
    real         phase_a, phase_b;
    real         frequency_a, frequency_b;
    real         advance_a, advance_b;
    real         step_end;
    longint      next_a, next_b;

    // Ring phase in transitions at the present time, for testbenches that
    // score the model on phase. phase_a and phase_b hold the phase at the end
    // of the running step.
    function automatic real phase_now(input bit ring_b);
        real left;
        left = (step_end - $realtime) / STEP_NS;
        return ring_b ? phase_b - advance_b * left : phase_a - advance_a * left;
    endfunction

    // Tap k after transition n (n mod 15 = k) is its start value flipped once
    // for every pass of the edge, so a scheduled toggle never depends on the
    // value at the time it is scheduled.
    function automatic logic tap_after(input longint n);
        return START[n % STAGES] ^ (((n / STAGES) % 2) == 0);
    endfunction

    initial begin : integrate
        int   step;
        real  pull, time_ns;

        tap_a   = START;
        tap_b   = START;
        phase_a = 0.0;
        phase_b = 0.0;
        next_a  = 0;
        next_b  = 0;
        step    = 0;
        advance_a = 0.0;
        advance_b = 0.0;
        step_end  = 0.0;

        // Steps sit half a step off the grid, so no tap moves at a step boundary.
        #(STEP_NS / 2);
        forever begin
            if (en !== 1'b1) begin
                tap_a   = START;
                tap_b   = START;
                phase_a = 0.0;
                phase_b = 0.0;
                next_a  = 0;
                next_b  = 0;
                step    = 0;
                frequency_a = 0.0;
                frequency_b = 0.0;
                advance_a   = 0.0;
                advance_b   = 0.0;
            end else begin
                if (step % steps_per_noise == 0) next_noise();
                step = step + 1;

                pull = 0.5 * PULL_HZ * $sin(TWO_PI * (phase_a - phase_b) / PER_PERIOD);
                frequency_a = cubic(A0, A1, A2, A3, vid) + noise_a - pull;
                frequency_b = cubic(B0, B1, B2, B3, vid) + noise_b + pull;
                if (frequency_a <= 0.0 || frequency_b <= 0.0)
                    $fatal(1, "vco_model: a ring stops at vid %g V", vid);

                advance_a = PER_PERIOD * frequency_a * STEP_NS * 1.0e-9;
                advance_b = PER_PERIOD * frequency_b * STEP_NS * 1.0e-9;
                while (next_a + 1 <= phase_a + advance_a) begin
                    next_a = next_a + 1;
                    time_ns = STEP_NS * (next_a - phase_a) / advance_a;
                    tap_a[(next_a - 1) % STAGES] <= #(time_ns) tap_after(next_a - 1);
                end
                while (next_b + 1 <= phase_b + advance_b) begin
                    next_b = next_b + 1;
                    time_ns = STEP_NS * (next_b - phase_b) / advance_b;
                    tap_b[(next_b - 1) % STAGES] <= #(time_ns) tap_after(next_b - 1);
                end
                phase_a = phase_a + advance_a;
                phase_b = phase_b + advance_b;
            end
            step_end = $realtime + STEP_NS;
            #(STEP_NS);
        end
    end

    // ---------------------------------------------------------------------------
    // Reset synchronizer
    // ---------------------------------------------------------------------------

    // rst_n rises on the second rising clock edge after en, as in the taps block.
    logic armed;

    always_ff @(posedge clk or negedge en)
        if (!en) {rst_n, armed} <= 2'b00;
        else     {rst_n, armed} <= {armed, 1'b1};

    // ---------------------------------------------------------------------------
    // Sample, hold and compare
    // ---------------------------------------------------------------------------

    // The registers see the inverted tap, as behind the taps block's input
    // inverter. The first flags after release compare against cleared registers.
    logic [14:0] sample_a, previous_a, sample_b, previous_b;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sample_a   <= '0;
            previous_a <= '0;
            sample_b   <= '0;
            previous_b <= '0;
        end else begin
            sample_a   <= ~tap_a;
            previous_a <= sample_a;
            sample_b   <= ~tap_b;
            previous_b <= sample_b;
        end

    assign xa = sample_a ^ previous_a;
    assign xb = sample_b ^ previous_b;

endmodule
