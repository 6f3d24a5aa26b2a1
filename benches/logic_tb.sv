// Self-checking testbench of tdt_ctrl with the real-number model of the analog top.
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int  CYCLES = 1024;
    localparam int  DECISIONS = CYCLES - 1;
    localparam int  SETTLE_CYCLES = 16;
    localparam real PULSE_NS = 50.0;
    localparam real STEP_NS = 100.0;
    localparam int  STEPS = CYCLES * 10 + 10;  // 100 ns steps through a conversion and the cycle after it
    localparam int  SWEEP_POINTS = 30;         // -40 to 105 C in 5 C steps
    localparam int  RANDOM_PULSES = 8;
    localparam int  CYCLE_LIMIT = 8_000_000;   // the whole run takes 5.5 million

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
    real        vdd = 1.8;
    real        vss = 0.0;

    always #(PERIOD_NS / 2) clk = ~clk;

    tdt_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .start(start), .bs(bs),
        .run(run), .rst_int(rst_int), .code(code), .done(done)
    );

    tdt_analog_model analog (
        .vdd(vdd), .vss(vss), .en(en), .clk(clk), .run(run), .rst_int(rst_int), .trim(trim), .bs(bs),
        .temperature(temperature)
    );

    // CHECKS
    int    failures = 0;
    int    checks = 0;
    string case_name = "reset";

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0s: %0s (%.1f ns)", case_name, message, $realtime);
        end
    endtask

    function automatic bit same_time(input realtime first, input realtime second);
        return first - second < 0.01 && second - first < 0.01;
    endfunction

    // OWN COUNT
    // Decisions are read from bs a quarter period after each falling clock edge of an integrating cycle, long
    // after the strobe, and framed by run and rst_int alone, not by the counter under test.
    int      ones = 0;
    int      decisions = 0;
    int      launches = 0;
    int      conversions = 0;
    int      last_code = 0;      // own count of the last whole conversion, 0 after reset
    realtime run_rose = 0.0;

    always @(posedge run) begin
        launches++;
        run_rose = $realtime;
        ones = 0;
        decisions = 0;
    end

    always @(negedge clk)
        if (run && !rst_int) begin
            #(PERIOD_NS / 4);
            if ($isunknown(bs))
                check(1'b0, "bs is unknown at a decision");
            decisions++;
            ones += int'(bs === 1'b1);
        end

    // run falls with en and rst_n high only on the edge that ends a whole count
    always @(negedge run)
        if (en && rst_n) begin
            conversions++;
            check(decisions == DECISIONS, $sformatf("a conversion ends after %0d decisions", decisions));
            check(same_time($realtime - run_rose, CYCLES * PERIOD_NS),
                  $sformatf("run lasts %.1f ns", $realtime - run_rose));
            last_code = ones;
        end

    always @(negedge rst_n)
        last_code = 0;

    // code may change only on reset and on the edge that ends a whole count
    always @(code)
        if (rst_n !== 1'b0)
            check(en && same_time($realtime - run_rose, CYCLES * PERIOD_NS),
                  $sformatf("code changes to %0d outside the end of a conversion", code));

    // DONE
    // code is read 0.5 ns after done rises, once its own update is in and before a case moves on at 1 ns.
    always @(posedge done) begin
        check(same_time($realtime - run_rose, CYCLES * PERIOD_NS),
              $sformatf("done rises %.1f ns after run, not with the last count", $realtime - run_rose));
        #0.5;
        check(!run && decisions == DECISIONS && code == last_code,
              $sformatf("done on code %0d after %0d decisions, own count %0d", code, decisions, ones));
    end

    // WATCHDOG
    int cycle_count = 0;

    always @(posedge clk) begin
        cycle_count++;
        if (cycle_count > CYCLE_LIMIT)
            $fatal(1, "logic_tb: no end after %0d clock cycles, in case %0s", CYCLE_LIMIT, case_name);
    end

    // STIMULUS
    integer seed = 1;

    function automatic real random_ns(input real span);
        return span * ($unsigned($random(seed)) % 1000000) / 1.0e6;
    endfunction

    task automatic wait_until(input realtime moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    task automatic pulse_start(input real width);
        start = 1'b1;
        #1 check(!done, "done stays high as start rises");
        #(width - 1.0) start = 1'b0;
    endtask

    task automatic wait_done(input int limit, output bit seen);
        seen = 1'b0;
        for (int edge_count = 0; edge_count < limit && !seen; edge_count++) begin
            @(posedge clk);
            #1 seen = done;
        end
    endtask

    // A 50 ns start at a random clock phase, and its conversion under way
    task automatic launch;
        int previous_launches;
        previous_launches = launches;
        wait_until($realtime + random_ns(PERIOD_NS));
        pulse_start(PULSE_NS);
        for (int edge_count = 0; edge_count < 4 && !run; edge_count++) begin
            @(posedge clk);
            #1;
        end
        check(run && launches == previous_launches + 1, "no conversion within three cycles of a start");
    endtask

    task automatic convert;
        int previous_launches;
        bit seen;
        previous_launches = launches;
        launch();
        wait_done(CYCLES + 8, seen);
        check(seen, "no done after a start");
        check(launches == previous_launches + 1,
              $sformatf("%0d conversions for one start", launches - previous_launches));
    endtask

    // After en or rst_n rises, a start must wait for SETTLE and then begin without being asked again. Three edges
    // are allowed past SETTLE or past the start, for a two-flop synchroniser and the launching edge.
    task automatic wait_launch(input realtime enabled, input realtime requested);
        realtime latest;
        for (int edge_count = 0; edge_count < SETTLE_CYCLES + 8 && !run; edge_count++) begin
            @(posedge clk);
            #1;
        end
        check(run, "a held start launches no conversion");
        if (run) begin
            latest = enabled + (SETTLE_CYCLES + 3) * PERIOD_NS;
            if (requested + 3 * PERIOD_NS > latest)
                latest = requested + 3 * PERIOD_NS;
            check(run_rose >= enabled + SETTLE_CYCLES * PERIOD_NS,
                  $sformatf("a conversion begins %.1f ns after enable, inside SETTLE", run_rose - enabled));
            check(run_rose > requested, "a conversion begins before its start");
            check(run_rose <= latest + 0.01,
                  $sformatf("a held start begins %.1f ns after enable", run_rose - enabled));
        end
    endtask

    initial begin
        realtime enabled;
        realtime requested;
        realtime fall;
        real     low_ns;
        int      previous_launches;
        int      previous_code;
        int      step;
        bit      seen;

        // RESET
        #(2.3 * PERIOD_NS) rst_n = 1'b1;
        #1 check(!run && !rst_int && !done && code == 10'd0, "outputs not clear after reset");

        // SETTLE AFTER EN RISES
        case_name = "settle";
        #(1.6 * PERIOD_NS) en = 1'b1;
        enabled = $realtime;
        #(random_ns(SETTLE_CYCLES * PERIOD_NS));
        requested = $realtime;
        pulse_start(PULSE_NS);
        wait_launch(enabled, requested);
        wait_done(CYCLES + 8, seen);
        check(seen, "no done after a held start");

        // CONVERSIONS OVER TEMPERATURE
        // The done monitor holds each code to the own count, and here the codes must rise with temperature.
        previous_code = -1;
        for (int point = 0; point < SWEEP_POINTS; point++) begin
            temperature = -40.0 + 145.0 * point / (SWEEP_POINTS - 1);
            case_name = $sformatf("conversion at %.1f C", temperature);
            convert();
            $display("sweep %.1f C code %0d", temperature, code);
            check(code >= 10'd100 && code <= 10'd923, $sformatf("code %0d is near the end of its range", code));
            check(int'(code) >= previous_code,
                  $sformatf("code %0d is below %0d at a lower temperature", code, previous_code));
            previous_code = code;
        end
        temperature = 27.0;

        // START HELD HIGH UNTIL DONE
        case_name = "held start";
        previous_launches = launches;
        wait_until($realtime + random_ns(PERIOD_NS));
        start = 1'b1;
        #1 check(!done, "done stays high as start rises");
        wait_done(CYCLES + 8, seen);
        check(seen, "no done while start is held");
        repeat (40) @(posedge clk);
        #1 check(launches == previous_launches + 1,
                 $sformatf("%0d conversions for one held start", launches - previous_launches));
        check(done && !run, "done falls or a conversion runs while start is held");
        start = 1'b0;
        #1 check(done, "done falls with start");

        // START REPEATED DURING A CONVERSION
        // The last pulse rises 20 ns before the edge that ends the count and falls after it.
        case_name = "repeated start";
        previous_launches = launches;
        launch();
        wait_until(run_rose + 0.3 * PERIOD_NS);
        pulse_start(PULSE_NS);
        wait_until(run_rose + 1.45 * PERIOD_NS);
        pulse_start(PULSE_NS);
        wait_until(run_rose + 517.8 * PERIOD_NS);
        pulse_start(PULSE_NS);
        wait_until(run_rose + (CYCLES - 0.4) * PERIOD_NS);
        pulse_start(PULSE_NS);
        wait_until(run_rose + CYCLES * PERIOD_NS - 20.0);
        pulse_start(PULSE_NS);
        wait_done(8, seen);
        check(seen, "no done after repeated starts");
        repeat (40) @(posedge clk);
        #1 check(launches == previous_launches + 1,
                 $sformatf("%0d conversions for repeated starts", launches - previous_launches));
        check(done && !run, "done falls or a conversion runs after repeated starts");
        convert();

        // SHORT START PULSES AT RANDOM CLOCK PHASES
        case_name = "random start pulse";
        for (int pulse = 0; pulse < RANDOM_PULSES; pulse++) begin
            repeat ($unsigned($random(seed)) % 6) @(posedge clk);
            convert();
        end

        // EN FALLING THROUGH A CONVERSION
        // en falls 50 ns into each 100 ns step of a conversion and of the cycle after done, one fall a conversion.
        // The next start comes while en is low or during SETTLE.
        case_name = "en falling";
        launch();
        for (step = 0; step < STEPS && run; step++) begin
            case_name = $sformatf("en falling at step %0d", step);
            fall = run_rose + STEP_NS / 2 + step * STEP_NS;
            wait_until(fall);
            en = 1'b0;
            #1 check(!run && !rst_int && !done, "en low leaves run, rst_int or done high");
            check(code == last_code, $sformatf("code %0d, the last whole count is %0d", code, last_code));

            low_ns = step % 3 == 0 ? 20.0 : step % 3 == 1 ? 300.0 : 2500.0;
            requested = 0.0;
            if (step % 2 == 0) begin
                wait_until(fall + low_ns / 3);
                requested = $realtime;
                fork
                    pulse_start(PULSE_NS);
                join_none
            end
            wait_until(fall + low_ns);
            check(!run && !done, "run or done high while en is low");
            en = 1'b1;
            enabled = $realtime;
            if (step % 2 != 0) begin
                #(random_ns(SETTLE_CYCLES * PERIOD_NS));
                requested = $realtime;
                pulse_start(PULSE_NS);
            end
            wait_launch(enabled, requested);
        end
        case_name = "en falling, last conversion";
        wait_done(CYCLES + 8, seen);
        check(seen, "no done after the last conversion");

        // RST_N DURING A CONVERSION
        case_name = "rst_n low";
        launch();
        for (int index = 0; index < 5 && run; index++) begin
            step = index == 0 ? 3 : index == 1 ? 15 : index == 2 ? 5123 : index == 3 ? 10235 : 10245;
            case_name = $sformatf("rst_n low at step %0d", step);
            wait_until(run_rose + STEP_NS / 2 + step * STEP_NS);
            rst_n = 1'b0;
            #1 check(!run && !rst_int && !done && code == 10'd0, "rst_n low leaves an output set");
            #(index % 2 == 0 ? 19.0 : 299.0) rst_n = 1'b1;
            enabled = $realtime;
            #(random_ns(SETTLE_CYCLES * PERIOD_NS));
            requested = $realtime;
            pulse_start(PULSE_NS);
            wait_launch(enabled, requested);
        end
        wait_done(CYCLES + 8, seen);
        check(seen, "no done after reset");

        // A start during reset is cleared with everything else
        case_name = "start during rst_n low";
        previous_launches = launches;
        rst_n = 1'b0;
        #(0.4 * PERIOD_NS) pulse_start(PULSE_NS);
        #(0.4 * PERIOD_NS) rst_n = 1'b1;
        repeat (SETTLE_CYCLES + 10) @(posedge clk);
        #1 check(launches == previous_launches && !run, "a start during reset launches a conversion");
        convert();

        $display("checks = %0d", checks);
        $display("conversions = %0d", conversions);
        $display("clock_cycles = %0d", cycle_count);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
