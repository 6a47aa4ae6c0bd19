`timescale 1ns/1ps

// Reset test of skaldo_cal in Icarus: unknown outputs after reset and enable

// One copy of the FSM from power-up. Its registers start unknown, en is held
// low with the clock and the inputs as the parameters say, then the clock runs,
// vinok, cmp and sleep become known and en rises. After DONE, sleep is high
// for three periods.
//   clock_mode: 0 running, 1 stopped low, 2 stopped high
//   vinok_hold, cmp_hold, sleep_hold: 0, 1, or 2 for unknown
//   en_edge: 1 drives en from unknown to low at 1 ns, 0 holds it low from the
//            start, which gives the registers no falling edge
module reset_case #(
    parameter int clock_mode = 0,
    parameter int vinok_hold = 0,
    parameter int cmp_hold   = 0,
    parameter int sleep_hold = 0,
    parameter int en_edge    = 1
) ();

    localparam real PERIOD = 1000.0;
    localparam real ENABLE_AT = 5300.0;
    localparam int SAMPLES_LOW = 19;
    localparam int SAMPLES_HIGH = 100;
    localparam int SLEEP_FROM = 68;
    localparam int SLEEP_TO = 80;

    logic       clk = (clock_mode == 2) ? 1'b1 : 1'b0;
    logic       en = en_edge ? 1'bx : 1'b0;
    logic       vinok, cmp, sleep;
    logic [4:0] trim;
    logic       cal, az, done, pd;
    logic       running = (clock_mode == 0);

    int unknown_outputs = 0;
    int failures = 0;
    int samples = 0;
    bit finished = 0;
    bit powered_down = 0;

    skaldo_cal dut (
        .clk   (clk),
        .en    (en),
        .vinok (vinok),
        .cmp   (cmp),
        .sleep (sleep),
        .trim  (trim),
        .cal   (cal),
        .az    (az),
        .done  (done),
        .pd    (pd)
    );

    function automatic logic level(int hold);
        return hold == 2 ? 1'bx : hold[0];
    endfunction

    // Clock
    always #(PERIOD / 2) if (running) clk = !clk;

    // Each output counts once for each phase in which it is ever unknown
    bit [4:0] flagged [2];

    task automatic sample(int phase);
        string name [5] = '{"trim", "cal", "az", "done", "pd"};
        logic unknown [5];
        unknown[0] = $isunknown(trim);
        unknown[1] = $isunknown(cal);
        unknown[2] = $isunknown(az);
        unknown[3] = $isunknown(done);
        unknown[4] = $isunknown(pd);
        samples++;
        for (int i = 0; i < 5; i++) begin
            if (unknown[i] && !flagged[phase][i]) begin
                flagged[phase][i] = 1'b1;
                unknown_outputs++;
                $display("FAIL reset %0s: %0s unknown %0s, at %0t ns", case_name(), name[i],
                         phase == 0 ? "with en low" : "after en rose", $time);
            end
        end
    endtask

    function automatic string case_name();
        return $sformatf("clock %0s, vinok %0s, cmp %0s, sleep %0s, en %0s", clock_name(), hold_name(vinok_hold),
                         hold_name(cmp_hold), hold_name(sleep_hold), en_edge ? "falling from unknown" : "low from the start");
    endfunction

    function automatic string clock_name();
        case (clock_mode)
            0: return "running";
            1: return "stopped low";
            default: return "stopped high";
        endcase
    endfunction

    function automatic string hold_name(int hold);
        return hold == 2 ? "x" : (hold == 1 ? "1" : "0");
    endfunction

    initial begin
        vinok = level(vinok_hold);
        cmp = level(cmp_hold);
        sleep = level(sleep_hold);
        if (en_edge) #1 en = 1'b0;

        // en held low
        for (int i = 0; i < SAMPLES_LOW; i++) begin
            #(PERIOD / 4);
            sample(0);
        end

        // Known inputs, clock running, then en rises between edges
        #(ENABLE_AT - 300.0 - $realtime);
        vinok = 1'b0;
        cmp = 1'b0;
        sleep = 1'b0;
        if (!running) begin
            clk = 1'b0;
            running = 1'b1;
        end
        #300.0;
        sample(0);
        en = 1'b1;
        #1 sample(1);
        vinok = 1'b1;

        // Search and hold, with a known comparator pattern, then two periods
        // of sleep
        for (int i = 0; i < SAMPLES_HIGH; i++) begin
            #(PERIOD / 4);
            if (i % 4 == 1) cmp = $urandom % 2;
            if (i == SLEEP_FROM) begin
                if (done !== 1'b1) begin
                    failures++;
                    $display("FAIL reset %0s: done still low %0d periods after en rose", case_name(), SLEEP_FROM / 4);
                end
                sleep = 1'b1;
            end
            if (i == SLEEP_TO) sleep = 1'b0;
            sample(1);
            if (pd === 1'b1) powered_down = 1;
        end
        if (!powered_down || pd !== 1'b0 || cal !== 1'b0 || done !== 1'b1) begin
            failures++;
            $display("FAIL reset %0s: pd %0s high in sleep, and pd %b cal %b done %b after it, 0 0 1 expected",
                     case_name(), powered_down ? "was" : "never", pd, cal, done);
        end
        finished = 1;
    end

endmodule

module logic_reset_tb;

    localparam int CASES = 3 * 3 * 3 * 3 * 2;

    int unknown_outputs [CASES];
    int failures [CASES];
    int samples [CASES];
    bit finished [CASES];

    genvar c, v, m, z, e;
    generate
        for (c = 0; c < 3; c++) begin : clock_set
            for (v = 0; v < 3; v++) begin : vinok_set
                for (m = 0; m < 3; m++) begin : cmp_set
                    for (z = 0; z < 3; z++) begin : sleep_set
                        for (e = 0; e < 2; e++) begin : en_set
                            localparam int index = (((c * 3 + v) * 3 + m) * 3 + z) * 2 + e;
                            reset_case #(c, v, m, z, e) run ();
                            always @* begin
                                unknown_outputs[index] = run.unknown_outputs;
                                failures[index] = run.failures;
                                samples[index] = run.samples;
                                finished[index] = run.finished;
                            end
                        end
                    end
                end
            end
        end
    endgenerate

    // Totals
    initial begin
        int unknown_total, failure_total, sample_total, finished_total;
        #40000;
        unknown_total = 0;
        failure_total = 0;
        sample_total = 0;
        finished_total = 0;
        for (int i = 0; i < CASES; i++) begin
            unknown_total += unknown_outputs[i];
            failure_total += failures[i];
            sample_total += samples[i];
            finished_total += finished[i];
        end
        if (finished_total != CASES || sample_total == 0) begin
            $display("FAIL reset only %0d of %0d cases finished", finished_total, CASES);
            $fatal(1);
        end
        $display("reset_cases = %0d", CASES);
        $display("reset_samples = %0d", sample_total);
        $display("reset_failures = %0d", failure_total);
        $display("unknown_outputs = %0d", unknown_total);
        $finish;
    end

endmodule
