// Conversions of the real-number model with tdt_ctrl, one for each temperature and trim code of a job list.
`timescale 1ns / 1ps

module accuracy_tb #(
    parameter int CYCLES = 1024              // 129 for the truncated conversion of the agreement bench
);

    localparam real CLOCK_PERIOD_NS = 1000.0;
    localparam real SUPPLY_V = 1.8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       start = 1'b0;
    logic [4:0] trim = 5'd16;
    logic       run;
    logic       rst_int;
    logic       bs;
    logic [9:0] code;
    logic       done;
    real        temperature = 27.0;
    real        vdd = SUPPLY_V;
    real        vss = 0.0;

    always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

    tdt_ctrl #(.CYCLES(CYCLES)) ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .start(start), .bs(bs),
        .run(run), .rst_int(rst_int), .code(code), .done(done)
    );

    tdt_analog_model analog (
        .vdd(vdd), .vss(vss), .en(en), .clk(clk), .run(run), .rst_int(rst_int), .trim(trim), .bs(bs),
        .temperature(temperature)
    );

    initial begin
        string path;
        int    handle;
        int    count;
        int    trim_code;
        real   celsius;
        int    conversions;

        if (!$value$plusargs("jobs=%s", path))
            $fatal(1, "accuracy_tb: no +jobs=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "accuracy_tb: can't open %0s", path);

        #(2.3 * CLOCK_PERIOD_NS) rst_n = 1'b1;
        #(1.1 * CLOCK_PERIOD_NS) en = 1'b1;
        repeat (20) @(posedge clk);

        conversions = 0;
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%f %d\n", celsius, trim_code);
            if (count == -1)
                break;
            if (count != 2 || trim_code < 0 || trim_code > 31)
                $fatal(1, "accuracy_tb: job %0d of %0s is garbled", conversions + 1, path);
            temperature = celsius;
            trim = 5'(trim_code);

            // start comes between clock edges, as from a host
            #(0.3 * CLOCK_PERIOD_NS) start = 1'b1;
            #50 start = 1'b0;
            @(posedge done);
            $display("conversion %.4f %0d %0d", celsius, trim_code, code);
            conversions++;
        end
        $fclose(handle);
        $display("conversions = %0d", conversions);
        $finish;
    end

endmodule
