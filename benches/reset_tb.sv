// Outputs of tdt_ctrl through reset from an unknown start, for every level of en, start and bs during reset.
`timescale 1ns / 1ps

module reset_tb;

    localparam int SCENARIOS = 8;
    localparam int OUTPUT_BITS = 13;

    logic                 clk = 1'b0;
    logic                 rst_n = 1'bx;
    logic [SCENARIOS-1:0] en = 'x;
    logic [SCENARIOS-1:0] start = 'x;
    logic [SCENARIOS-1:0] bs = 'x;
    logic [SCENARIOS-1:0] run, rst_int, done;
    logic [9:0]           code [SCENARIOS];

    logic [OUTPUT_BITS-1:0] seen [SCENARIOS];   // output bits found x or z so far
    int                     checks = 0;

    always #500 clk = ~clk;

    // DUTS
    // No register has an initial value, so every one starts at x.
    for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
        tdt_ctrl dut (
            .clk(clk), .rst_n(rst_n), .en(en[s]), .start(start[s]), .bs(bs[s]),
            .run(run[s]), .rst_int(rst_int[s]), .code(code[s]), .done(done[s])
        );
    end

    function automatic string bit_name(input int index);
        if (index < 10) return $sformatf("code[%0d]", index);
        case (index)
            10:      return "run";
            11:      return "rst_int";
            default: return "done";
        endcase
    endfunction

    task automatic check(input string when);
        logic [OUTPUT_BITS-1:0] outputs, unknown;
        checks++;
        for (int s = 0; s < SCENARIOS; s++) begin
            outputs = {done[s], rst_int[s], run[s], code[s]};
            for (int i = 0; i < OUTPUT_BITS; i++) begin
                unknown[i] = $isunknown(outputs[i]);
                if (unknown[i] && !seen[s][i])
                    $display("unknown %s = %b %s (reset with en=%0d start=%0d bs=%0d) at %0t",
                             bit_name(i), outputs[i], when, s[2], s[1], s[0], $realtime);
            end
            seen[s] |= unknown;
        end
    endtask

    task automatic edges(input int count, input string when);
        repeat (count) begin
            @(posedge clk);
            #100 check(when);
        end
    endtask

    int                   total;
    logic [SCENARIOS-1:0] launched;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        foreach (seen[s]) seen[s] = '0;

        // RESET
        // Inputs stay unknown for the first 100 ns, then rst_n falls with
        // en, start and bs at the levels of each scenario.
        #100;
        rst_n = 1'b0;
        for (int s = 0; s < SCENARIOS; s++) begin
            en[s]    = s[2];
            start[s] = s[1];
            bs[s]    = s[0];
        end
        #100 check("in reset, before any clock edge");
        edges(2, "in reset, after a clock edge");

        // RELEASE
        // rst_n rises in the low half of the clock, clear of any edge.
        #500 rst_n = 1'b1;
        #100 check("after release, before any clock edge");
        edges(2, "after release, en as in reset");

        // EN LOW
        #100 en = '0;
        #100 check("after en fell, before any clock edge");
        edges(2, "after release, en low");

        // EN HIGH
        // A 50 ns start pulse comes during SETTLE, so a conversion
        // launches and a few of its cycles are checked too.
        #100 en = '1;
        start = '0;
        edges(3, "after release, en high");
        #200 start = '1;
        #50 start = '0;
        edges(27, "after release, en high, start given");

        total = 0;
        foreach (seen[s]) total += $countones(seen[s]);
        // Icarus 13 miscounts $countones of an expression (9 for 8'hff | 8'h00),
        // so the mask is stored in a variable first.
        launched = run | done;
        $display("checks = %0d", checks);
        $display("launched = %0d", $countones(launched));
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
