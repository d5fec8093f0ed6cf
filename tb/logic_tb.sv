// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of the controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PERIOD       = 1000.0;    // ns, 1 MHz
    localparam real MODEL_STEP   = 10.0;      // ns
    localparam real CODE_VOLTS   = 0.100;     // quadrature reading a code
    localparam real SETTLE_TAU   = 6000.0;    // ns
    localparam real RIPPLE_VOLTS = 0.030;     // at 500 kHz
    localparam real OFFSET_VOLTS = 0.010;
    localparam real WINDOW       = 8000.0;    // ns, DUMP low before the strobe
    localparam real TO_STROBE    = 30500.0;   // ns, code change to strobe
    localparam real PI           = 3.141592653589793;

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_en;
    logic       cmp;
    logic       ph, pq, cal, strobe, dump, done;
    logic [4:0] trim;

    naichop_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal_en (cal_en),
        .cmp    (cmp),
        .ph     (ph),
        .pq     (pq),
        .cal    (cal),
        .trim   (trim),
        .strobe (strobe),
        .dump   (dump),
        .done   (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Analog side
    // ------------------------------------------------------------------------
    // The quadrature reading follows the code with a first-order lag, and the
    // integrator averages it with its 500 kHz ripple while DUMP is low.

    real  zero_point;
    real  comparator_offset;
    real  reading;
    real  integral;
    real  target;
    logic model_cmp = 1'b0;
    logic noise     = 1'b0;
    logic held      = 1'b0;
    int   source;                 // CMP from 0 the model, 1 held, 2 noise
    int   seed      = 7;

    function automatic real code_value();
        return $isunknown(trim) ? 16.0 : real'(trim);
    endfunction

    function automatic real settled(input real point, input real code, input logic search);
        return CODE_VOLTS * (point + (search === 1'b1 ? 0.5 : 0.0) - code);
    endfunction

    always #(MODEL_STEP) begin
        target  = settled(zero_point, code_value(), cal);
        reading = reading + (target - reading) * MODEL_STEP / SETTLE_TAU;
        if (dump !== 1'b0)
            integral = 0.0;
        else
            integral = integral
                     + (reading + RIPPLE_VOLTS * $sin(2.0 * PI * $realtime / 2000.0 + 1.0)) * MODEL_STEP;
    end

    always @(posedge strobe)
        model_cmp <= #5 (integral / WINDOW + comparator_offset > 0.0);

    always #317 noise = $random(seed);

    assign cmp = source == 0 ? model_cmp : (source == 1 ? held : noise);

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int      case_number;
    int      case_errors;
    int      failures;
    bit      enable;
    real     model_error;

    realtime clock_rise  = -1.0;
    realtime clock_fall  = -1.0;
    realtime ph_rise     = -1.0e9;
    realtime strobe_rise = -1.0e9;
    realtime dump_fall   = -1.0e9;
    realtime step_start  = -1.0e9;
    realtime release_at;

    int      edges;
    int      ph_rises;
    int      strobes;
    int      step_strobes;
    int      dumps;
    int      decisions;
    int      cal_rises;
    int      bit_index;

    logic       sampled_ph, sampled_cal, sampled_done, sampled_cmp;
    logic [4:0] sampled_trim;
    logic [4:0] expected;

    task automatic fail(input string message);
        case_errors++;
        if (case_errors <= 5)
            $display("check case=%0d time_ns=%0.1f %s", case_number, $realtime, message);
    endtask

    task automatic expect_reset_state(input string where);
        if (trim !== 5'd16 || cal !== 1'b0 || done !== 1'b0 || strobe !== 1'b0 || dump !== 1'b1
            || ph !== 1'b0 || pq !== 1'b0)
            fail($sformatf("%s: ph=%b pq=%b cal=%b trim=%b strobe=%b dump=%b done=%b, not the reset state",
                           where, ph, pq, cal, trim, strobe, dump, done));
    endtask

    always @(posedge clk) clock_rise = $realtime;
    always @(negedge clk) clock_fall = $realtime;

    always @(negedge rst_n) begin
        edges        = 0;
        ph_rises     = 0;
        strobes      = 0;
        step_strobes = 0;
        dumps        = 0;
        decisions    = 0;
        cal_rises    = 0;
        ph_rise      = -1.0e9;
        strobe_rise  = -1.0e9;
        dump_fall    = -1.0e9;
        step_start   = -1.0e9;
        #1 expect_reset_state("1 ns after RST_N fell");
    end

    // ------------------------------------------------------------------------
    // Edges of the outputs
    // ------------------------------------------------------------------------

    always @(ph or pq or cal or trim or done)
        if (rst_n === 1'b1 && $realtime != clock_rise)
            fail("PH, PQ, CAL, TRIM or DONE moved away from a rising clock edge");

    always @(strobe or dump)
        if (rst_n === 1'b1 && $realtime != clock_fall)
            fail("STROBE or DUMP moved away from a falling clock edge");

    always @(ph)
        if (rst_n === 1'b1) begin
            if (ph === 1'b1) begin
                if (ph_rises > 0 && $realtime - ph_rise != 4.0 * PERIOD)
                    fail($sformatf("PH period %0.1f ns, not 4000", $realtime - ph_rise));
                ph_rise = $realtime;
                ph_rises++;
            end else if (ph === 1'b0) begin
                if ($realtime - ph_rise != 2.0 * PERIOD)
                    fail($sformatf("PH high for %0.1f ns, not 2000", $realtime - ph_rise));
            end else
                fail("PH unknown");
        end

    always @(posedge strobe)
        if (rst_n === 1'b1) begin
            strobes++;
            step_strobes++;
            strobe_rise = $realtime;
            if (cal !== 1'b1)
                fail("STROBE rose with CAL low");
            if ($realtime - ph_rise != 1.5 * PERIOD)
                fail($sformatf("STROBE rose %0.1f ns after the last rising PH edge, not 1500",
                               $realtime - ph_rise));
            if ($realtime - step_start != TO_STROBE)
                fail($sformatf("STROBE rose %0.1f ns into the step, not 30500", $realtime - step_start));
            if (dump !== 1'b0)
                fail("DUMP not low at the strobe");
            else if ($realtime - dump_fall != WINDOW)
                fail($sformatf("DUMP fell %0.1f ns before the strobe, not 8000", $realtime - dump_fall));
        end

    always @(negedge strobe)
        if (rst_n === 1'b1 && $realtime - strobe_rise != PERIOD)
            fail($sformatf("STROBE high for %0.1f ns, not one clock", $realtime - strobe_rise));

    always @(negedge dump)
        if (rst_n === 1'b1) begin
            dumps++;
            dump_fall = $realtime;
            if (cal !== 1'b1)
                fail("DUMP fell with CAL low");
        end

    always @(posedge dump)
        if (rst_n === 1'b1 && (strobe_rise < dump_fall || $realtime - strobe_rise != PERIOD))
            fail($sformatf("DUMP rose %0.1f ns after the strobe, not one clock", $realtime - strobe_rise));

    // ------------------------------------------------------------------------
    // Clock by clock
    // ------------------------------------------------------------------------
    // Inputs and outputs are taken as the edge arrives, before the controller
    // updates, and judged 1 ns later.

    always @(posedge clk) begin
        sampled_ph   = ph;
        sampled_cal  = cal;
        sampled_done = done;
        sampled_trim = trim;
        sampled_cmp  = cmp;
        if (rst_n === 1'b1) edges++;
        #1;

        if (rst_n !== 1'b1)
            expect_reset_state("rising clock edge in reset");
        else begin
            if (pq !== sampled_ph)
                fail("PQ is not PH of one clock before");

            if (sampled_cal !== 1'b1 && cal === 1'b1) begin
                cal_rises++;
                if (!enable)
                    fail("CAL rose with CAL_EN low");
                if (sampled_done !== 1'b0)
                    fail("CAL rose after DONE");
                if (edges != 3)
                    fail($sformatf("CAL rose on rising clock edge %0d after release, not the third", edges));
                if (trim !== 5'd16)
                    fail("code not 16 as CAL rose");
                step_start   = clock_rise;
                step_strobes = 0;
                bit_index    = 4;
            end else if (sampled_cal === 1'b1) begin
                if (clock_rise == step_start + 32.0 * PERIOD) begin
                    expected            = sampled_trim;
                    expected[bit_index] = sampled_cmp;
                    if (bit_index > 0) expected[bit_index - 1] = 1'b1;
                    if (trim !== expected)
                        fail($sformatf("decision on bit %0d with CMP %b: code %b, not %b",
                                       bit_index, sampled_cmp, trim, expected));
                    if (step_strobes != 1)
                        fail($sformatf("%0d strobes in the step, not one", step_strobes));
                    decisions++;
                    if (bit_index == 0) begin
                        if (cal !== 1'b0 || done !== 1'b1)
                            fail("CAL not low and DONE not high after the fifth decision");
                    end else begin
                        if (cal !== 1'b1 || done !== 1'b0)
                            fail("CAL fell or DONE rose before the fifth decision");
                        bit_index--;
                    end
                    step_start   = clock_rise;
                    step_strobes = 0;
                end else begin
                    if (trim !== sampled_trim)
                        fail("code changed inside a step");
                    if (cal !== 1'b1 || done !== 1'b0)
                        fail("CAL fell or DONE rose inside a step");
                end
            end else begin
                if (trim !== sampled_trim)
                    fail("code changed while CAL was low");
                if (done !== sampled_done)
                    fail("DONE changed while CAL was low");
                if (sampled_done !== 1'b1 && trim !== 5'd16)
                    fail("code not 16 before the search");
            end
        end
    end

    always @(negedge clk) begin
        #1;
        if (rst_n !== 1'b1)
            expect_reset_state("falling clock edge in reset");
        else begin
            if (dump !== 1'b1 && cal !== 1'b1)
                fail("DUMP low while CAL low");
            if (strobe !== 1'b0 && cal !== 1'b1)
                fail("STROBE high while CAL low");
        end
    end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    function automatic int clamp(input int code);
        return code < 0 ? 0 : (code > 31 ? 31 : code);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic release_reset();
        @(negedge clk);
        #250 rst_n = 1'b1;
        release_at = $realtime;
    endtask

    task automatic wait_until_done();
        realtime deadline;
        deadline = $realtime + 200000.0;
        while (done !== 1'b1 && $realtime < deadline) @(posedge clk);
    endtask

    // With reset_after at 0 or more, RST_N falls reset_delay ns into the step
    // that follows that many decisions and stays low for reset_width ns, and
    // the search then runs again for z_final.
    task automatic run_case(input string kind, input real z_first, input real z_final, input int offset_mv,
                            input bit calibrate, input int reset_after, input real reset_delay,
                            input real reset_width);
        int      low;
        int      high;
        int      code;
        realtime deadline;

        case_number++;
        case_errors = 0;

        #137 rst_n = 1'b0;
        enable            = calibrate;
        cal_en            = calibrate;
        source            = calibrate ? 0 : 2;
        zero_point        = z_first;
        comparator_offset = offset_mv * 1.0e-3;
        reading           = settled(zero_point, 16.0, 1'b0);
        #10000;
        release_reset();

        if (reset_after >= 0) begin
            deadline = $realtime + 200000.0;
            while ((cal !== 1'b1 || decisions < reset_after) && $realtime < deadline) @(posedge clk);
            if (cal !== 1'b1 || step_start + reset_delay < $realtime)
                fail($sformatf("no search step after decision %0d to reset in", reset_after));
            else
                #(step_start + reset_delay - $realtime);
            rst_n = 1'b0;
            #(reset_width) zero_point = z_final;
            release_reset();
        end

        if (calibrate)
            wait_until_done();
        else
            #200000;

        // Each hold phase spans a step boundary, so a search that still reads
        // CMP after DONE changes the code in one of the first two.
        source = 1;
        held   = 1'b1;
        #35000 held = 1'b0;
        #35000 source = 2;
        #35000;

        if (calibrate) begin
            if (done !== 1'b1)
                fail("no DONE within 200 us of release");
            if (decisions != 5 || strobes != 5 || dumps != 5)
                fail($sformatf("%0d decisions, %0d strobes, %0d DUMP windows, not five each",
                               decisions, strobes, dumps));
        end else if (cal_rises != 0 || strobes != 0 || dumps != 0 || done !== 1'b0)
            fail("CAL_EN low, yet a search ran");

        if (ph_rises < int'(($realtime - release_at) / (4.0 * PERIOD)) - 1)
            fail($sformatf("%0d rising PH edges since release", ph_rises));

        if (!calibrate) begin
            low  = 16;
            high = 16;
        end else if (magnitude(z_final - $floor(z_final) - 0.5) <= model_error) begin
            low  = clamp(int'($floor(z_final)));
            high = clamp(int'($floor(z_final)) + 1);
        end else begin
            low  = clamp(int'($floor(z_final + 0.5)));
            high = low;
        end
        code = $isunknown(trim) ? -1 : int'(trim);
        if (code < low || code > high)
            fail($sformatf("final code %0d, not %0d to %0d", code, low, high));

        if (case_errors > 0) failures++;
        $display("case %0d kind=%s z=%0.3f offset_mv=%0d cal_en=%0d code=%0d expect=%0d..%0d strobes=%0d decisions=%0d errors=%0d result=%s",
                 case_number, kind, z_final, offset_mv, calibrate, code, low, high, strobes, decisions,
                 case_errors, case_errors > 0 ? "fail" : "pass");
        source = 0;
    endtask

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------

    real fractions [10] = '{0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95};
    int  boundaries [3] = '{7, 15, 30};

    initial begin
        // Worst error of a reading in codes: offset, the tail of an 8-code
        // step averaged over the window, and 0.02 for the model's time step.
        model_error = OFFSET_VOLTS / CODE_VOLTS
                    + 8.0 * SETTLE_TAU / WINDOW
                      * ($exp(-(TO_STROBE - WINDOW) / SETTLE_TAU) - $exp(-TO_STROBE / SETTLE_TAU))
                    + 0.02;
        $display("model error_codes=%0.3f", model_error);

        rst_n      = 1'b0;
        cal_en     = 1'b0;
        zero_point = 16.0;
        reading    = 0.0;
        integral   = 0.0;

        for (int code = 0; code < 32; code++)
            run_case("code", code, code, code % 2 ? -10 : 10, 1'b1, -1, 0.0, 0.0);

        foreach (boundaries[b])
            foreach (fractions[f])
                run_case("fraction", boundaries[b] + fractions[f], boundaries[b] + fractions[f],
                         f % 2 ? 10 : -10, 1'b1, -1, 0.0, 0.0);

        run_case("low_end",  -0.4,  -0.4,  10, 1'b1, -1, 0.0, 0.0);
        run_case("low_end",  -2.0,  -2.0, -10, 1'b1, -1, 0.0, 0.0);
        run_case("low_end", -10.0, -10.0,  10, 1'b1, -1, 0.0, 0.0);
        run_case("high_end", 31.4,  31.4, -10, 1'b1, -1, 0.0, 0.0);
        run_case("high_end", 33.0,  33.0,  10, 1'b1, -1, 0.0, 0.0);
        run_case("high_end", 45.0,  45.0, -10, 1'b1, -1, 0.0, 0.0);

        run_case("disabled",  3.0,  3.0,  10, 1'b0, -1, 0.0, 0.0);
        run_case("disabled", 27.6, 27.6, -10, 1'b0, -1, 0.0, 0.0);

        // reset in the first step, with DUMP low, with STROBE high, between
        // the last strobe and the last decision, and for less than a clock
        run_case("reset",  5.0, 26.0,  10, 1'b1, 0, 10300.0, 20000.0);
        run_case("reset", 20.0,  9.0, -10, 1'b1, 2, 25300.0, 20000.0);
        run_case("reset", 12.0, 12.0,  10, 1'b1, 3, 30800.0, 20000.0);
        run_case("reset", 30.0,  1.0, -10, 1'b1, 4, 31700.0, 20000.0);
        run_case("reset", 17.0, 17.0,  10, 1'b1, 1, 15300.0,   300.0);

        $display("summary cases=%0d failures=%0d", case_number, failures);
        $finish;
    end

endmodule
