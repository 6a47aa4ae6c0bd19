`timescale 1ns/1ps

// Self-checking bench of the calibration FSM around the model skaldo_model
module logic_tb;

    // Bench conditions
    localparam real PERIOD = 1000.0;
    localparam real VIN_NOMINAL = 1.8;
    localparam real VREF_NOMINAL = 0.6;
    localparam real ILOAD_NOMINAL = 1.0e-3;
    localparam real OUTPUT_GAIN = 2.0;
    localparam real OUTPUT_GAIN_1V0 = 1.0 / 0.6;
    localparam int CODE_MID = 16;
    localparam int CODE_MAX = 31;
    localparam logic [4:0] CODE_RESET = 5'b10000;
    localparam int DONE_PERIODS = 16;
    localparam int DONE_TIMEOUT = 40;
    localparam real DONE_TOLERANCE = 2.0;
    // M08's gate filter leaves a tail of about 12 us after the release, on
    // the transistors as in the model, so VOUT is read 30 us after DONE
    localparam real SETTLE = 30000.0;
    localparam real SETTLING_ALLOWANCE = 0.1e-3;
    localparam real WATCHDOG = 50.0e6;
    localparam real CLAMP_LEVEL = 0.05;
    localparam real DROPOUT = 0.35;
    localparam real VIN_RAMP = 20000.0;
    localparam real DIP_EDGE = 5000.0;
    localparam real DIP_HOLD = 20000.0;

    // In dropout the loop winds up, so VOUT comes back above its setting for
    // some microseconds once VIN returns
    localparam real DIP_RECOVERY = 30000.0;

    // The detector trips between 1.5 and 1.7 V, so 1.3 V is below it at
    // every corner
    localparam real VIN_BELOW_TRIP = 1.3;

    // Modes
    localparam int NEVER = 1 << 28;
    localparam int SLEEP_PERIODS = 8;
    localparam int POWER_DOWN_TIMEOUT = 25;
    localparam real WAKE_LIMIT = 10000.0;
    localparam real SETTLE_BAND = 0.02;

    real vin = VIN_NOMINAL;
    real vref = VREF_NOMINAL;
    real iload = ILOAD_NOMINAL;
    real vout;
    real ivin;
    logic vddl = 1'b1;
    logic sleep = 1'b0;
    logic vsel = 1'b0;
    logic clk = 1'b0;
    logic en;
    logic done;

    // The bench runs at 1 mA, where the output's time constants are well
    // above the 2 ns of 20 mA, so two substeps a nanosecond will do
    skaldo_model #(.substeps(2)) dut (
        .VIN   (vin),
        .VREF  (vref),
        .ILOAD (iload),
        .VOUT  (vout),
        .IVIN  (ivin),
        .VDDL  (vddl),
        .SLEEP (sleep),
        .VSEL  (vsel),
        .CLK   (clk),
        .EN    (en),
        .DONE  (done)
    );

    // Model internals
    // OFFSET_SIGN is -1 because a positive offset_v needs a code below the
    // middle one.
    `define MODEL dut
    `define FSM dut.fsm
    `define OFFSET dut.offset_v
    `define STEP dut.trim_step_v
    localparam real OFFSET_SIGN = -1.0;

    always #(PERIOD / 2) clk = !clk;

    real reenable_steps [3] = '{0.0, 5.25, -9.75};
    real late_levels [2] = '{0.0, VIN_BELOW_TRIP};
    real late_steps [2] = '{-3.25, 8.75};
    real dip_levels [2] = '{VIN_BELOW_TRIP, 1.0};
    real dip_steps [2] = '{2.5, -12.25};
    real sleep_steps [3] = '{1.25, -4.5, 10.75};
    int sleep_periods [4] = '{0, 8, 14, 15};
    real vsel_steps [2] = '{2.25, -7.5};

    int cases = 0;
    int failures = 0;
    string case_name;

    task automatic fail(string what);
        failures++;
        $display("FAIL %0s: %0s", case_name, what);
    endtask

    // The cases are dealt out in turn to parts that run as separate
    // simulations (+part=K +parts=N), because the model integrates slowly
    int part = 0;
    int parts = 1;
    int dealt = 0;

    function automatic bit start_case(string name);
        dealt++;
        if ((dealt - 1) % parts != part) return 1'b0;
        case_name = name;
        cases++;
        return 1'b1;
    endfunction

    // Ideal code
    // An offset of x steps is cancelled by code CODE_MID + x, rounded and
    // clamped. An offset that lies halfway between two codes leaves the
    // comparator a residual of zero, so either neighbour is accepted there.
    function automatic real steps_of(real offset);
        return OFFSET_SIGN * offset / `STEP;
    endfunction

    function automatic int nearest_code(real offset);
        real x;
        x = steps_of(offset) + CODE_MID;
        if (x < 0.0) return 0;
        if (x > CODE_MAX) return CODE_MAX;
        return int'($floor(x + 0.5));
    endfunction

    function automatic bit code_allowed(real offset, int code);
        real x;
        x = steps_of(offset) + CODE_MID;
        if (code == nearest_code(offset)) return 1'b1;
        if (x - $floor(x) > 0.5 - 1.0e-6 && x - $floor(x) < 0.5 + 1.0e-6)
            return code == int'($floor(x)) || code == int'($floor(x)) + 1;
        return 1'b0;
    endfunction

    function automatic string expected_codes(real offset);
        int nearest;
        nearest = nearest_code(offset);
        if (code_allowed(offset, nearest - 1)) return $sformatf("%0d or %0d", nearest - 1, nearest);
        if (code_allowed(offset, nearest + 1)) return $sformatf("%0d or %0d", nearest, nearest + 1);
        return $sformatf("%0d", nearest);
    endfunction

    // Output level and gain of the divider tap that VSEL selects. The 1.0 V
    // tap's departure from 0.6 is the model's own figure.
    function automatic real output_gain();
        return vsel === 1'b1 ? OUTPUT_GAIN_1V0 : OUTPUT_GAIN;
    endfunction

    function automatic real output_level();
        return output_gain() * vref + (vsel === 1'b1 ? `MODEL.vout_1v0_offset_V : 0.0);
    endfunction

    // Output error left by a code: the offset less the code's correction,
    // times the divider's gain
    function automatic real residual_error(real offset, int code);
        return output_gain() * OFFSET_SIGN * (steps_of(offset) - (code - CODE_MID)) * `STEP;
    endfunction

    // Search monitor
    // search_start is the first rising clock edge at which the FSM sees en
    // and vinok both high. sequence_errors counts periods whose CAL, AZ or
    // DONE differ from the calibration sequence.
    realtime search_start, done_rise;
    bit searching = 0;
    bit started = 0;
    int period = 0;
    int sequence_errors = 0;
    string sequence_first = "";
    int edges = 0;
    int start_edge = NEVER;

    // Mode monitor state: the first edges with en high that sample SLEEP high,
    // and then low again
    bit mode_watch = 0;
    int sleep_seen, wake_seen;

    always @(posedge clk) begin
        edges++;
        if (searching && !started && en === 1'b1 && `FSM.vinok === 1'b1) begin
            started = 1;
            search_start = $realtime;
            start_edge = edges;
            period = 0;
        end
        if (mode_watch && en === 1'b1) begin
            if (sleep === 1'b1 && sleep_seen == NEVER) sleep_seen = edges;
            if (sleep === 1'b0 && sleep_seen != NEVER && wake_seen == NEVER) wake_seen = edges;
        end
    end

    always @(negedge clk) begin
        if (searching && started && !mode_watch) begin
            logic expect_cal, expect_az, expect_done;
            expect_done = period >= DONE_PERIODS;
            expect_cal = !expect_done;
            expect_az = period >= 6 && period <= 14 && period % 2 == 0;
            if (`FSM.cal !== expect_cal || `FSM.az !== expect_az || `FSM.done !== expect_done
                || (expect_cal && period >= 3 && vout > CLAMP_LEVEL)) begin
                if (sequence_errors == 0)
                    sequence_first = $sformatf("period %0d: cal %b az %b done %b VOUT %.3f V", period,
                                               `FSM.cal, `FSM.az, `FSM.done, vout);
                sequence_errors++;
            end
            period++;
        end
    end

    always @(posedge done) done_rise = $realtime;

    // Clock edges that pass the clock gate once the search is over
    int gated_edges = 0;
    always @(posedge `FSM.gated_clk)
        if (done === 1'b1 || (mode_watch && started && $realtime > search_start + (DONE_PERIODS + 0.5) * PERIOD))
            gated_edges++;

    // Mode monitor
    // The expected outputs after each rising edge, as the FSM defines them:
    // SLEEP is synchronised by two registers; from the edge that it is seen
    // the loop is held and done is low, and one edge later, once the search is
    // over, pd rises. When SLEEP is seen low again pd falls and az is high for
    // one period, and cal falls WAKE_HOLD (2) periods later. The search itself goes on as usual. While pd is high
    // VOUT is clamped and VIN carries only the leakage.
    real mode_offset;
    int mode_errors;
    string mode_first;

    always @(negedge clk) begin
        if (mode_watch) begin
            int finish_edge, sync_rise, sync_fall, asleep_from, step;
            logic synced, asleep, waking, expect_cal, expect_az, expect_pd;
            finish_edge = start_edge == NEVER ? NEVER : start_edge + DONE_PERIODS;
            sync_rise = sleep_seen == NEVER ? NEVER : sleep_seen + 1;
            sync_fall = wake_seen == NEVER ? NEVER : wake_seen + 1;
            asleep_from = (sync_rise > finish_edge ? sync_rise : finish_edge) + 1;
            synced = edges >= sync_rise && edges < sync_fall;
            asleep = asleep_from <= sync_fall && edges >= asleep_from && edges <= sync_fall;
            waking = asleep_from <= sync_fall && edges == sync_fall + 1;
            expect_pd = asleep && synced;
            expect_cal = edges < finish_edge || synced || asleep || waking;
            step = edges - start_edge;
            expect_az = (start_edge != NEVER && step >= 6 && step <= 14 && step % 2 == 0)
                || (asleep && !synced);
            if (`FSM.cal !== expect_cal || `FSM.done !== !expect_cal || done !== !expect_cal
                || `FSM.pd !== expect_pd || `FSM.az !== expect_az
                || (edges >= finish_edge && !code_allowed(mode_offset, `FSM.trim))
                || (expect_cal && step >= 3 && vout > CLAMP_LEVEL)
                || (expect_pd && ivin != `MODEL.sleep_A)) begin
                if (mode_errors == 0)
                    mode_first = $sformatf("%0d periods after the search started: cal %b az %b done %b pd %b trim %0d VOUT %.3f V, cal %b az %b pd %b expected",
                                           step, `FSM.cal, `FSM.az, done, `FSM.pd, `FSM.trim, vout,
                                           expect_cal, expect_az, expect_pd);
                mode_errors++;
            end
        end
    end

    // VIN ramp in 100 steps
    task automatic ramp_vin(real target, realtime duration);
        real start;
        start = vin;
        for (int i = 1; i <= 100; i++) begin
            #(duration / 100);
            vin = start + (target - start) * i / 100.0;
        end
    endtask

    // Dip monitor
    // While the watch is on, DONE and the code must hold, CAL stay low and
    // VOUT stay within the specification's dropout of VIN or 1.2 V.
    bit dip_watch = 0;
    bit dip_vinok_low;
    int dip_code;
    int dip_events;
    string dip_first;

    always #(PERIOD / 10) begin
        if (dip_watch) begin
            real floor_level;
            floor_level = (vin < OUTPUT_GAIN * vref ? vin : OUTPUT_GAIN * vref) - DROPOUT;
            if (`FSM.vinok === 1'b0) dip_vinok_low = 1;
            if (done !== 1'b1 || `FSM.cal !== 1'b0 || `FSM.trim !== dip_code || vout < floor_level) begin
                if (dip_events == 0)
                    dip_first = $sformatf("at VIN %.3f V: DONE %b cal %b trim %0d VOUT %.3f V", vin, done,
                                          `FSM.cal, `FSM.trim, vout);
                dip_events++;
            end
        end
    end

    // Enable and wait for DONE
    // en rises a quarter period after a rising clock edge.
    task automatic enable();
        @(posedge clk);
        #(PERIOD / 4);
        searching = 1;
        started = 0;
        start_edge = NEVER;
        sequence_errors = 0;
        gated_edges = 0;
        done_rise = 0;
        en = 1'b1;
    endtask

    task automatic disable_for(realtime low_time);
        en = 1'b0;
        searching = 0;
        #1;
        if (`FSM.trim !== CODE_RESET || `FSM.cal !== 1'b1 || `FSM.az !== 1'b0
            || `FSM.done !== 1'b0 || done !== 1'b0 || `FSM.pd !== 1'b1)
            fail($sformatf("en low: trim %b cal %b az %b done %b pd %b DONE %b, reset values expected",
                           `FSM.trim, `FSM.cal, `FSM.az, `FSM.done, `FSM.pd, done));
        #(low_time - 1);
    endtask

    // Wait for DONE and check the sequence, the code and the settled output.
    // Returns the stored code.
    task automatic finish(input real offset, output int code);
        for (int i = 0; i < DONE_TIMEOUT && done !== 1'b1; i++) @(posedge clk);
        #(PERIOD / 2);
        code = `FSM.trim;

        if (!started) begin
            fail("the search never started");
        end else if (done !== 1'b1) begin
            fail($sformatf("DONE not high %0d periods after the search started", DONE_TIMEOUT));
        end else begin
            if (done_rise - search_start < DONE_PERIODS * PERIOD - DONE_TOLERANCE
                || done_rise - search_start > DONE_PERIODS * PERIOD + DONE_TOLERANCE)
                fail($sformatf("DONE rose %.3f periods after the search started, %0d expected",
                               (done_rise - search_start) / PERIOD, DONE_PERIODS));
        end
        if (sequence_errors > 0)
            fail($sformatf("%0d periods out of sequence, first at %0s", sequence_errors, sequence_first));
        if (!code_allowed(offset, code))
            fail($sformatf("offset %.3f steps gave code %0d, expected %0s", steps_of(offset), code,
                           expected_codes(offset)));

        #(SETTLE);
        check_settled(offset, code);
        searching = 0;
    endtask

    // Settled output, against the error that the code leaves
    task automatic check_settled(real offset, int code);
        real error, expected, tolerance, half_step;
        if (gated_edges > 0)
            fail($sformatf("%0d clock edges passed the clock gate after DONE", gated_edges));
        if (`FSM.cal !== 1'b0 || `FSM.az !== 1'b0)
            fail($sformatf("cal %b az %b after DONE, both low expected", `FSM.cal, `FSM.az));
        error = vout - output_level();
        expected = residual_error(offset, code);
        tolerance = error_tolerance();
        half_step = 0.5 * output_gain() * `STEP;
        if (error < expected - tolerance || error > expected + tolerance)
            fail($sformatf("VOUT error %.3f mV, %.3f mV expected within %.3f mV", error * 1e3,
                           expected * 1e3, tolerance * 1e3));
        if (in_range(offset) && (error > half_step + tolerance || error < -half_step - tolerance))
            fail($sformatf("VOUT error %.3f mV is beyond half a step (%.3f mV) and %.3f mV", error * 1e3,
                           half_step * 1e3, tolerance * 1e3));
    endtask

    function automatic bit in_range(real offset);
        return steps_of(offset) >= -CODE_MID - 0.5 && steps_of(offset) <= CODE_MAX - CODE_MID + 0.5;
    endfunction

    // Error terms of the model beside the code: load and line regulation, and
    // what is left of the start-up after SETTLE
    function automatic real error_tolerance();
        real line;
        line = `MODEL.line_reg * (vin - `MODEL.vin_nominal_V);
        return `MODEL.rout_ohm * iload + (line < 0.0 ? -line : line) + SETTLING_ALLOWANCE;
    endfunction

    task automatic calibrate(input real offset, output int code);
        disable_for(2 * PERIOD);
        `OFFSET = offset;
        enable();
        finish(offset, code);
    endtask

    // A quarter period after rising edge number target, which is still ahead
    task automatic after_edge(int target);
        forever begin
            @(posedge clk);
            #(PERIOD / 4);
            if (edges >= target) break;
        end
    endtask

    task automatic set_sleep(logic level);
        after_edge(edges + 1);
        sleep = level;
    endtask

    task automatic watch_modes(real offset);
        mode_offset = offset;
        sleep_seen = NEVER;
        wake_seen = NEVER;
        mode_errors = 0;
        mode_first = "";
        mode_watch = 1;
    endtask

    task automatic end_watch();
        mode_watch = 0;
        if (mode_errors > 0)
            fail($sformatf("%0d periods out of sequence, first %0s", mode_errors, mode_first));
        if (gated_edges > 0)
            fail($sformatf("%0d clock edges passed the clock gate after the search", gated_edges));
        gated_edges = 0;
    endtask

    // VOUT near its settled level WAKE_LIMIT after a change
    task automatic check_arrival(input real offset, input int code, input string what);
        real level;
        #(WAKE_LIMIT);
        level = output_level() + residual_error(offset, code);
        if (vout < level * (1.0 - SETTLE_BAND) || vout > level * (1.0 + SETTLE_BAND))
            fail($sformatf("VOUT %.4f V %.1f us after %0s, %.4f V expected within %.0f%%", vout,
                           WAKE_LIMIT / 1000.0, what, level, SETTLE_BAND * 100.0));
    endtask

    // SLEEP falls, then VOUT is checked after WAKE_LIMIT and once settled
    task automatic wake(real offset, int code);
        set_sleep(1'b0);
        check_arrival(offset, code, "SLEEP fell");
        #(SETTLE - WAKE_LIMIT);
        end_watch();
        check_settled(offset, code);
    endtask

    task automatic wait_power_down();
        for (int i = 0; i < POWER_DOWN_TIMEOUT && `FSM.pd !== 1'b1; i++) @(posedge clk);
        if (`FSM.pd !== 1'b1)
            fail($sformatf("pd still low %0d periods after SLEEP rose", POWER_DOWN_TIMEOUT));
    endtask

    // Cases
    initial begin
        int code, first_code;
        real step;

        if (!$value$plusargs("part=%d", part)) part = 0;
        if (!$value$plusargs("parts=%d", parts)) parts = 1;
        en = 1'bx;
        #1 en = 1'b0;
        #(3 * PERIOD);
        step = `STEP;

        // Trim range in quarter steps, from beyond the lowest code to beyond
        // the highest
        for (int quarter = -4 * (CODE_MID + 2); quarter <= 4 * (CODE_MAX - CODE_MID + 2); quarter++) begin
            real offset;
            offset = OFFSET_SIGN * quarter * step / 4.0;
            if (!start_case($sformatf("sweep %.2f steps", quarter / 4.0))) continue;
            calibrate(offset, code);
        end

        // Re-enable with VOUT up
        foreach (reenable_steps[i]) begin
            real offset;
            offset = OFFSET_SIGN * reenable_steps[i] * step;
            if (!start_case($sformatf("re-enable at %.2f steps", reenable_steps[i]))) continue;
            calibrate(offset, first_code);
            disable_for(PERIOD);
            enable();
            finish(offset, code);
            if (code != first_code)
                fail($sformatf("code %0d after re-enable, %0d before", code, first_code));
        end

        // EN low during the search, then a full search at another offset
        for (int stop = 0; stop < DONE_PERIODS; stop++) begin
            real first, second;
            first = OFFSET_SIGN * 5.25 * step;
            second = -OFFSET_SIGN * 6.25 * step;
            if (!start_case($sformatf("en low in period %0d of the search", stop))) continue;
            disable_for(2 * PERIOD);
            `OFFSET = first;
            enable();
            for (int i = 0; i < DONE_TIMEOUT && !started; i++) @(posedge clk);
            if (!started) fail("the first search never started");
            #(stop * PERIOD + PERIOD / 3);
            disable_for(2 * PERIOD);
            `OFFSET = second;
            enable();
            finish(second, code);
        end

        // EN high before VIN is present
        foreach (late_levels[i]) begin
            real offset;
            offset = OFFSET_SIGN * late_steps[i] * step;
            if (!start_case($sformatf("EN high with VIN at %.1f V", late_levels[i]))) continue;
            disable_for(2 * PERIOD);
            `OFFSET = offset;
            vin = late_levels[i];
            #(5 * PERIOD);
            enable();
            #(20 * PERIOD);
            if (`FSM.vinok !== 1'b0)
                fail($sformatf("vinok %b with VIN at %.1f V", `FSM.vinok, vin));
            if (started || `FSM.trim !== CODE_RESET || `FSM.cal !== 1'b1 || `FSM.az !== 1'b0 || done !== 1'b0)
                fail($sformatf("FSM not waiting: trim %b cal %b az %b DONE %b", `FSM.trim, `FSM.cal,
                               `FSM.az, done));
            if (vout > CLAMP_LEVEL)
                fail($sformatf("VOUT %.3f V while waiting, clamped expected", vout));
            ramp_vin(VIN_NOMINAL, VIN_RAMP);
            finish(offset, code);
        end

        // VIN below the detector's trip after DONE
        foreach (dip_levels[i]) begin
            real offset;
            offset = OFFSET_SIGN * dip_steps[i] * step;
            if (!start_case($sformatf("VIN dip to %.1f V after DONE", dip_levels[i]))) continue;
            calibrate(offset, first_code);
            dip_code = first_code;
            dip_vinok_low = 0;
            dip_events = 0;
            dip_first = "";
            dip_watch = 1;
            ramp_vin(dip_levels[i], DIP_EDGE);
            #(DIP_HOLD);
            ramp_vin(VIN_NOMINAL, DIP_EDGE);
            dip_watch = 0;
            if (!dip_vinok_low)
                fail($sformatf("vinok stayed high with VIN at %.1f V", dip_levels[i]));
            if (dip_events > 0)
                fail($sformatf("%0d samples wrong during the dip, first %0s", dip_events, dip_first));
            #(DIP_RECOVERY);
            check_settled(offset, first_code);
        end

        // SLEEP after DONE, then wake-up with the stored code
        foreach (sleep_steps[i]) begin
            real offset;
            offset = OFFSET_SIGN * sleep_steps[i] * step;
            if (!start_case($sformatf("sleep at %.2f steps", sleep_steps[i]))) continue;
            calibrate(offset, code);
            watch_modes(offset);
            gated_edges = 0;
            set_sleep(1'b1);
            #(SLEEP_PERIODS * PERIOD);
            wake(offset, code);
        end

        // SLEEP rising during the search is held off until DONE
        foreach (sleep_periods[i]) begin
            real offset;
            offset = OFFSET_SIGN * (3.75 - i) * step;
            if (!start_case($sformatf("sleep in period %0d of the search", sleep_periods[i]))) continue;
            disable_for(2 * PERIOD);
            `OFFSET = offset;
            enable();
            watch_modes(offset);
            wait (started);
            #(PERIOD / 4);
            if (sleep_periods[i] > 0) after_edge(start_edge + sleep_periods[i]);
            sleep = 1'b1;
            wait_power_down();
            #(SLEEP_PERIODS * PERIOD);
            wake(offset, `FSM.trim);
            searching = 0;
        end

        // EN falling during SLEEP resets the FSM; a new EN runs a full
        // search, with SLEEP low again or still high
        for (int held = 0; held < 2; held++) begin
            real first, second;
            first = OFFSET_SIGN * 7.25 * step;
            second = -OFFSET_SIGN * (2.5 + 3.0 * held) * step;
            if (!start_case($sformatf("en low during sleep, sleep %0s", held ? "still high" : "low again")))
                continue;
            calibrate(first, code);
            watch_modes(first);
            gated_edges = 0;
            set_sleep(1'b1);
            wait_power_down();
            #(2 * PERIOD);
            end_watch();
            disable_for(2 * PERIOD);
            `OFFSET = second;
            if (held) begin
                enable();
                watch_modes(second);
                for (int k = 0; k < DONE_TIMEOUT && !started; k++) @(posedge clk);
                if (!started) fail("the search never started");
                wait_power_down();
                if (!code_allowed(second, `FSM.trim))
                    fail($sformatf("code %0d after the search in sleep, expected %0s", `FSM.trim,
                                   expected_codes(second)));
                #(SLEEP_PERIODS * PERIOD);
                wake(second, `FSM.trim);
                searching = 0;
            end else begin
                sleep = 1'b0;
                enable();
                finish(second, code);
            end
        end

        // VSEL after DONE, both ways, and a search with VSEL high
        foreach (vsel_steps[i]) begin
            real offset;
            offset = OFFSET_SIGN * vsel_steps[i] * step;
            if (!start_case($sformatf("vsel at %.2f steps", vsel_steps[i]))) continue;
            calibrate(offset, code);
            watch_modes(offset);
            gated_edges = 0;
            for (int setting = 1; setting >= 0; setting--) begin
                vsel = setting[0];
                check_arrival(offset, code, setting ? "VSEL rose" : "VSEL fell");
                #(SETTLE - WAKE_LIMIT);
                check_settled(offset, code);
            end
            end_watch();
        end

        if (start_case("search with vsel high")) begin
            real offset;
            offset = OFFSET_SIGN * -5.75 * step;
            vsel = 1'b1;
            calibrate(offset, code);
            vsel = 1'b0;
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(WATCHDOG);
        $display("FAIL bench: not finished after %.0f us", WATCHDOG / 1000.0);
        $fatal(1);
    end

endmodule
