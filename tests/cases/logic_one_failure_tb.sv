// Bench with one failed check, which also needs the tables that the runner writes.
`timescale 1ns / 1ps

module logic_one_failure_tb;

    initial begin
        string path;
        int    handle;

        if (!$value$plusargs("tables=%s", path))
            $fatal(1, "logic_one_failure_tb: no +tables=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "logic_one_failure_tb: can't open %0s", path);
        $fclose(handle);

        #1000 $display("FAIL held start: no done while start is held (1000.0 ns)");
        $display("checks = 2");
        $display("conversions = 0");
        $display("clock_cycles = 0");
        $display("failures = 1");
        $finish(0);
    end

endmodule
