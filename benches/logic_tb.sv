`timescale 1ns/1ps

// Self-checking bench of the calibration FSM around the model skaldo_model
module logic_tb;

    // Bench conditions
    localparam real PERIOD = 1000.0;
    localparam real VIN_NOMINAL = 1.8;
    localparam real VREF_NOMINAL = 0.6;
    localparam real ILOAD_NOMINAL = 1.0e-3;
    localparam real OUTPUT_GAIN = 2.0;
    localparam int CODE_MID = 16;
    localparam int CODE_MAX = 31;
    localparam logic [4:0] CODE_RESET = 5'b10000;
    localparam int DONE_PERIODS = 14;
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

    real vin = VIN_NOMINAL;
    real vref = VREF_NOMINAL;
    real iload = ILOAD_NOMINAL;
    real vout;
    logic vddl = 1'b1;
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
        .VDDL  (vddl),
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

    // Output error left by a code: the offset less the code's correction,
    // times the divider's gain
    function automatic real residual_error(real offset, int code);
        return OUTPUT_GAIN * OFFSET_SIGN * (steps_of(offset) - (code - CODE_MID)) * `STEP;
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

    always @(posedge clk) begin
        if (searching && !started && en === 1'b1 && `FSM.vinok === 1'b1) begin
            started = 1;
            search_start = $realtime;
            period = 0;
        end
    end

    always @(negedge clk) begin
        if (searching && started) begin
            logic expect_cal, expect_az, expect_done;
            expect_done = period >= DONE_PERIODS;
            expect_cal = !expect_done;
            expect_az = period >= 4 && period <= 12 && period % 2 == 0;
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

    // Clock edges that pass the clock gate once DONE is high
    int gated_edges = 0;
    always @(posedge `FSM.gated_clk) if (done === 1'b1) gated_edges++;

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
            || `FSM.done !== 1'b0 || done !== 1'b0)
            fail($sformatf("en low: trim %b cal %b az %b done %b DONE %b, reset values expected",
                           `FSM.trim, `FSM.cal, `FSM.az, `FSM.done, done));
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
        error = vout - OUTPUT_GAIN * vref;
        expected = residual_error(offset, code);
        tolerance = error_tolerance();
        half_step = 0.5 * OUTPUT_GAIN * `STEP;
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
