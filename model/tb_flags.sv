// =============================================================================
// tb_flags.sv  Flag counts of the model at a DC input
// =============================================================================

// Prints one line a clock after rst_n rises, "count_a count_b phase_a
// phase_b": the number of flags of each ring and each ring's phase in
// transitions at the clock edge. The first line after release is the clock
// that compares against cleared registers. VID is the DC input in volts and
// CLOCKS the number of lines.

`timescale 1ns / 1ps

module tb_flags #(
    parameter real A0      = 2.101153e6,
    parameter real A1      = 2.206225e6,
    parameter real A2      = -3.504694e5,
    parameter real A3      = -1.018991e5,
    parameter real B0      = 2.101332e6,
    parameter real B1      = -2.217790e6,
    parameter real B2      = -3.577208e5,
    parameter real B3      = 3.835694e5,
    parameter real PULL_HZ = 183.0,
    parameter real VID     = 0.0,
    parameter int  CLOCKS  = 100
);

    logic        clk = 1'b0;
    logic        en  = 1'b0;
    logic        rst_n;
    logic [14:0] xa, xb;
    real         vid, phase_a, phase_b;

    vco_model #(
        .A0(A0), .A1(A1), .A2(A2), .A3(A3),
        .B0(B0), .B1(B1), .B2(B2), .B3(B3),
        .PULL_HZ(PULL_HZ)
    ) dut (
        .clk(clk), .en(en), .vid(vid), .rst_n(rst_n), .xa(xa), .xb(xb)
    );

    always #50 clk = ~clk;

    initial begin
        vid = VID;
        #230 en = 1'b1;
        wait (rst_n === 1'b1);
        repeat (CLOCKS) begin
            @(posedge clk);
            phase_a = dut.phase_now(1'b0);
            phase_b = dut.phase_now(1'b1);
            #1 $display("%0d %0d %.6f %.6f", $countones(xa), $countones(xb), phase_a, phase_b);
        end
        $finish;
    end

endmodule
