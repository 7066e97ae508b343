// =============================================================================
// logic_fatal.sv  Simulation that stops on a fatal error
// =============================================================================

module logic_fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "no output words");
    end
endmodule
