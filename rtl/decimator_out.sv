// =============================================================================
// decimator_out.sv  Output isolation of the decimator on vdd
// =============================================================================

`timescale 1ns / 1ps

module decimator_out (
    input  logic        en,
    input  logic [15:0] word,
    input  logic        strobe,
    output logic [15:0] dout,
    output logic        valid
);

    // The decimator runs from vdd_sw, so its outputs float in power-down. These
    // gates sit on vdd and hold every output low while en is low.
    for (genvar i = 0; i < 16; i++) begin : hold_dout
        sg13g2_and2_1 gate (
            .X (dout[i]),
            .A (word[i]),
            .B (en)
        );
    end

    sg13g2_and2_1 hold_valid (
        .X (valid),
        .A (strobe),
        .B (en)
    );

endmodule
