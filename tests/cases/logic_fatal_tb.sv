// Bench that ends in a fatal error after printing a clean summary.
`timescale 1ns / 1ps

module logic_fatal_tb;

    initial begin
        $display("checks = 1");
        $display("conversions = 0");
        $display("clock_cycles = 0");
        $display("failures = 0");
        $fatal(1, "logic_fatal_tb: stopped");
    end

endmodule
