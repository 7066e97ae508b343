// =============================================================================
// logic_figure.sv  Simulation that prints a known figure
// =============================================================================

module logic_figure;
    initial begin
        $display("words checked = 5");
        $display("failures = 2");
        $finish;
    end
endmodule
