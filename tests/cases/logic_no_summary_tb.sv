// Bench that stops before its summary, as a crashed or cut run would.
`timescale 1ns / 1ps

module logic_no_summary_tb;

    initial begin
        $display("FAIL settle: no done after a held start (1045500.0 ns)");
        $finish(0);
    end

endmodule
