// Real-number model of tdt_analog, fed from transistor block runs.
`timescale 1ns / 1ps

module tdt_analog_model #(
    parameter real CV_OVER_CINT = 0.3333,       // Cv of both halves, 2 x 0.25 pF, onto the Cint of one side, 1.5 pF
    parameter real COMPARATOR_OFFSET_V = 0.0,   // vintp - vintn at which bs turns to 1
    parameter real SUPPLY_MIN_V = 1.5,          // below it the channel is held reset, as with en low
    parameter real STROBE_DELAY_NS = 3.0,       // tdt_phases at tt, from the falling clock edge
    parameter real STROBE_WIDTH_NS = 5.0,
    parameter real PHASE2_END_NS = 45.0         // phi2 opens after the strobe and phi2e
) (
    input  real        vdd,
    input  real        vss,
    input  logic       en,
    input  logic       clk,
    input  logic       run,
    input  logic       rst_int,
    input  logic [4:0] trim,
    output logic       bs,
    input  real        temperature              // junction, C
);

    localparam int MAX_READOUT_POINTS = 128;
    localparam int MAX_ALPHA_POINTS = 8;
    localparam int TRIM_CODES = 32;
    localparam int GAIN = 0;      // step over the ideal packet / Cint
    localparam int RESIDUE = 1;   // left on vintp - vintn by every cycle, V
    localparam int RESET = 2;     // vintp - vintn left by rst_int, V
    localparam int FIGURES = 3;

    // BLOCK RUN TABLES
    // Written by the accuracy bench from two ngspice runs of one mismatch sample: Vbe of QR1 and dVbe of QR1
    // and QR8 against temperature (core and front end), then from forced packets of the whole channel at a
    // few temperatures the effective alpha at every trim code, which carries the packets' settling, and the
    // integrator's gain, residue and reset level. The integrator table may be left out, for an ideal
    // integrator. Cv/Cint and the comparator's offset come as plusargs; the parameters' defaults are an ideal
    // channel.
    int  readout_points;
    real readout_celsius    [MAX_READOUT_POINTS];
    real readout_vbe        [MAX_READOUT_POINTS];
    real readout_dvbe       [MAX_READOUT_POINTS];
    int  alpha_points;
    real alpha_celsius      [MAX_ALPHA_POINTS];
    real alpha_table        [MAX_ALPHA_POINTS * TRIM_CODES];
    int  integrator_points = 0;
    real integrator_celsius [MAX_ALPHA_POINTS];
    real integrator_table   [MAX_ALPHA_POINTS * FIGURES];

    real cv_over_cint;
    real comparator_offset_v;
    bit  tables_loaded = 1'b0;

    initial begin
        string path;
        string label;
        int    handle;
        int    count;
        real   celsius;
        real   first;
        real   second;

        real   third;

        cv_over_cint = CV_OVER_CINT;
        comparator_offset_v = COMPARATOR_OFFSET_V;
        void'($value$plusargs("cv_over_cint=%f", cv_over_cint));
        void'($value$plusargs("comparator_offset_v=%f", comparator_offset_v));

        if (!$value$plusargs("tables=%s", path))
            $fatal(1, "tdt_analog_model: no +tables=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "tdt_analog_model: can't open %0s", path);

        count = $fscanf(handle, "%s %d", label, readout_points);
        if (count != 2 || label != "readout" || readout_points < 2 || readout_points > MAX_READOUT_POINTS)
            $fatal(1, "tdt_analog_model: %0s has no readout table", path);
        for (int point = 0; point < readout_points; point++) begin
            count = $fscanf(handle, "%f %f %f", celsius, first, second);
            if (count != 3)
                $fatal(1, "tdt_analog_model: readout row %0d of %0s is garbled", point, path);
            readout_celsius[point] = celsius;
            readout_vbe[point] = first;
            readout_dvbe[point] = second;
            if (point > 0 && readout_celsius[point] <= readout_celsius[point - 1])
                $fatal(1, "tdt_analog_model: readout temperatures of %0s do not rise", path);
        end

        count = $fscanf(handle, "%s %d", label, alpha_points);
        if (count != 2 || label != "alpha" || alpha_points < 1 || alpha_points > MAX_ALPHA_POINTS)
            $fatal(1, "tdt_analog_model: %0s has no alpha table", path);
        for (int point = 0; point < alpha_points; point++) begin
            count = $fscanf(handle, "%f", celsius);
            alpha_celsius[point] = celsius;
            for (int code = 0; code < TRIM_CODES; code++) begin
                count += $fscanf(handle, "%f", first);
                alpha_table[point * TRIM_CODES + code] = first;
            end
            if (count != TRIM_CODES + 1)
                $fatal(1, "tdt_analog_model: alpha row %0d of %0s is garbled", point, path);
            if (point > 0 && alpha_celsius[point] <= alpha_celsius[point - 1])
                $fatal(1, "tdt_analog_model: alpha temperatures of %0s do not rise", path);
        end

        count = $fscanf(handle, "%s %d", label, integrator_points);
        if (count == 2) begin
            if (label != "integrator" || integrator_points < 1 || integrator_points > MAX_ALPHA_POINTS)
                $fatal(1, "tdt_analog_model: %0s has no integrator table after its alpha table", path);
            for (int point = 0; point < integrator_points; point++) begin
                count = $fscanf(handle, "%f %f %f %f", celsius, first, second, third);
                if (count != 4)
                    $fatal(1, "tdt_analog_model: integrator row %0d of %0s is garbled", point, path);
                integrator_celsius[point] = celsius;
                integrator_table[point * FIGURES + GAIN] = first;
                integrator_table[point * FIGURES + RESIDUE] = second;
                integrator_table[point * FIGURES + RESET] = third;
                if (point > 0 && integrator_celsius[point] <= integrator_celsius[point - 1])
                    $fatal(1, "tdt_analog_model: integrator temperatures of %0s do not rise", path);
            end
        end else if (count > 0 || !$feof(handle)) begin
            $fatal(1, "tdt_analog_model: %0s holds words after its alpha table", path);
        end else begin
            integrator_points = 0;
        end
        count = $fscanf(handle, "%s", label);
        if (count > 0)
            $fatal(1, "tdt_analog_model: %0s holds words after its last table", path);
        $fclose(handle);
        tables_loaded = 1'b1;
    end

    // Linear in temperature between rows. The readout table must span every temperature that is converted;
    // alpha is held flat beyond its outer rows.
    function automatic real readout_at(input real celsius, input bit want_dvbe);
        int  upper;
        real weight;
        if (celsius < readout_celsius[0] - 1e-6 || celsius > readout_celsius[readout_points - 1] + 1e-6)
            $fatal(1, "tdt_analog_model: %.3f C is outside the readout table", celsius);
        upper = 1;
        while (upper < readout_points - 1 && readout_celsius[upper] < celsius)
            upper++;
        weight = (celsius - readout_celsius[upper - 1]) / (readout_celsius[upper] - readout_celsius[upper - 1]);
        if (want_dvbe)
            return readout_dvbe[upper - 1] + weight * (readout_dvbe[upper] - readout_dvbe[upper - 1]);
        return readout_vbe[upper - 1] + weight * (readout_vbe[upper] - readout_vbe[upper - 1]);
    endfunction

    function automatic real alpha_at(input real celsius, input int code);
        int  upper;
        real weight;
        if (alpha_points == 1 || celsius <= alpha_celsius[0])
            return alpha_table[code];
        if (celsius >= alpha_celsius[alpha_points - 1])
            return alpha_table[(alpha_points - 1) * TRIM_CODES + code];
        upper = 1;
        while (alpha_celsius[upper] < celsius)
            upper++;
        weight = (celsius - alpha_celsius[upper - 1]) / (alpha_celsius[upper] - alpha_celsius[upper - 1]);
        return alpha_table[(upper - 1) * TRIM_CODES + code]
               + weight * (alpha_table[upper * TRIM_CODES + code] - alpha_table[(upper - 1) * TRIM_CODES + code]);
    endfunction

    // The integrator's gain, residue and reset level are taken in temperature as alpha is: linear between the
    // packet runs at -40 and 105 C, and held beyond them.
    function automatic real integrator_at(input real celsius, input int figure);
        int  upper;
        real weight;
        if (integrator_points == 1 || celsius <= integrator_celsius[0])
            return integrator_table[figure];
        if (celsius >= integrator_celsius[integrator_points - 1])
            return integrator_table[(integrator_points - 1) * FIGURES + figure];
        upper = 1;
        while (integrator_celsius[upper] < celsius)
            upper++;
        weight = (celsius - integrator_celsius[upper - 1])
                 / (integrator_celsius[upper] - integrator_celsius[upper - 1]);
        return integrator_table[(upper - 1) * FIGURES + figure]
               + weight * (integrator_table[upper * FIGURES + figure] - integrator_table[(upper - 1) * FIGURES + figure]);
    endfunction

    // ENABLE AND SUPPLY
    logic active;

    assign active = en && (vdd - vss >= SUPPLY_MIN_V);

    // PHASES (tdt_phases)
    // run is taken on the falling clock edge. Phase 2 follows clk high while running and lasts through the
    // strobe; phase 1 holds at every other time while enabled.
    logic run_sync;
    logic deciding = 1'b0;   // from the falling clock edge to the end of phase 2
    logic strobe = 1'b0;
    logic phi2;
    logic phi1;

    always @(negedge clk or negedge active)
        if (!active) begin
            run_sync <= 1'b0;
        end else begin
            if (run_sync) begin
                deciding <= 1'b1;
                deciding <= #(PHASE2_END_NS) 1'b0;
                strobe <= #(STROBE_DELAY_NS) 1'b1;
                strobe <= #(STROBE_DELAY_NS + STROBE_WIDTH_NS) 1'b0;
            end
            run_sync <= run;
        end

    assign phi2 = active && ((run_sync && clk) || deciding);
    assign phi1 = active && !phi2;

    // FRONT END (tdt_frontend)
    // QR1 gives vbe and QR1 against QR8 gives dvbe. The select latch is open in phase 1 and drives both halves.
    // In phase 2 the selected caps move their bottom plates in opposite directions in the two halves: Cv
    // between vss and vbe (sel = 1), or alpha*Cv between iro1 and iro8 (sel = 0). Packets are the differential
    // charge in units of the Cv of both halves times V, positive for the charge that raises vintp - vintn.
    logic sel;
    real  vbe;
    real  dvbe;
    real  alpha;
    real  gain;
    real  residue_v;
    real  reset_v;
    real  packet;

    always_latch
        if (phi1) sel <= bs;

    always @(temperature, trim, tables_loaded)
        if (tables_loaded) begin
            vbe = readout_at(temperature, 1'b0);
            dvbe = readout_at(temperature, 1'b1);
            alpha = alpha_at(temperature, int'(trim));
            gain = 1.0;
            residue_v = 0.0;
            reset_v = 0.0;
            if (integrator_points > 0) begin
                gain = integrator_at(temperature, GAIN);
                residue_v = integrator_at(temperature, RESIDUE);
                reset_v = integrator_at(temperature, RESET);
            end
        end

    always @*
        packet = sel ? -vbe : alpha * dvbe;

    // INTEGRATOR (tdt_integrator)
    // vdiff is vintp - vintn, and the packet is complete when the clock falls. Correlated double sampling takes
    // out the OTA's offset, and the switch charge and the strobe's kick arrive mostly as common mode, but every
    // cycle leaves what the two sides do not share as a residue. The residue holds the mean of what the OTA's
    // finite gain loses of vdiff in every cycle too. rst_int shorts both Cints, which leaves vdiff at the OTA's
    // offset.
    real vdiff;

    always @(negedge clk or posedge rst_int or negedge active)
        if (rst_int || !active)
            vdiff <= reset_v;
        else if (run_sync)
            vdiff <= vdiff + gain * cv_over_cint * packet + residue_v;

    // COMPARATOR (tdt_comparator)
    // The StrongARM decides on the strobe, and the SR latch holds bs until the next one. rst_int holds it at 0.
    always @(posedge strobe or posedge rst_int or negedge active)
        if (rst_int || !active)
            bs <= 1'b0;
        else
            bs <= vdiff > comparator_offset_v;

endmodule
