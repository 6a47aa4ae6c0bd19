`timescale 1ns/1ps

// Successive-approximation search for the offset trim code of the skaldo
// amplifier, run once after each rising edge of en. The search starts only
// once vinok has been seen high; after that vinok is ignored, so a later dip of
// VIN neither restarts the search nor clamps the output. We wait five periods
// with the loop held (cal high), long enough after a power-down for the search
// to find the code of an enable with the biases already up, then spend two
// periods on each bit from 4 down to 0: one with the trial bit set and az high,
// one integrating, after which cmp decides the bit (1 keeps it). The code is
// then held, cal drops, done rises and the kit's clock-gate cell stops every
// register of the search until en falls, which resets the whole block.
//
// Power-down. pd is high while en is low, and while sleep is high after done.
// sleep is synchronised on the free-running clock and ignored until the search
// is over, so a sleep that rises during the search takes effect at done. cal
// holds the loop and done is low from the period that sleep is seen, and pd
// rises one period later; the code is kept. sleep falling
// releases the biases (pd low) as soon as it is synchronised, and the loop
// (cal low, done high) WAKE_HOLD periods later, with the stored code. az is
// high for the first of those periods, so V1 starts from VR1 as it does after
// the search. The power-down leaves V1 at VSS, and released from there the
// loop overshoots far above 1.26 V.
module skaldo_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       vinok,
    input  logic       cmp,
    input  logic       sleep,
    output logic [4:0] trim,
    output logic       cal,
    output logic       az,
    output logic       done,
    output logic       pd
);

    localparam logic [4:0] TRIM_RESET = 5'b10000;
    localparam logic [3:0] WAIT_LAST = 4'd4;
    localparam logic [3:0] STEP_LAST = 4'd14;
    localparam logic [1:0] WAKE_HOLD = 2'd2;

    logic       start_meta, started;
    logic [3:0] step;
    logic [4:0] trial;
    logic [4:0] code;
    logic       calibrating, zeroing, finished;
    logic       gated_clk;
    logic       en_level;
    logic       sleep_meta, sleep_sync, asleep;
    logic [1:0] waking;

    // Outputs
    // en also forces the reset values here, so the outputs are defined before the
    // first clock edge. A simulator that starts en at 0 sees no negedge to reset
    // the registers, and CAL must hold the pass device off from power-up.
    assign trim = en ? code : TRIM_RESET;
    assign cal  = calibrating | sleep_sync | asleep | (waking != 2'd0) | !en;
    assign az   = (zeroing | (asleep & !sleep_sync)) & en;
    assign done = finished & !sleep_sync & !asleep & (waking == 2'd0) & en;
    assign pd   = (asleep & sleep_sync) | !en;

    // always_comb runs once at time zero, after the other processes have
    // started, so an en that starts low still gives the registers a falling
    // edge in simulation
    always_comb en_level = en;

    // Clock gate
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (!finished)
    );

    // Start synchroniser
    // vinok is asynchronous to clk. started holds once set, which is where
    // vinok stops mattering.
    always_ff @(posedge gated_clk or negedge en_level) begin
        if (!en_level) begin
            start_meta <= 1'b0;
            started    <= 1'b0;
        end else begin
            start_meta <= vinok;
            started    <= started | start_meta;
        end
    end

    // Sequence and search
    // step counts the periods since the search started. Odd steps from 5 on
    // are trial periods and even steps from 6 on end with a decision. trial
    // holds the one-hot bit under test.
    always_ff @(posedge gated_clk or negedge en_level) begin
        if (!en_level) begin
            step        <= 4'd0;
            trial       <= TRIM_RESET;
            code        <= TRIM_RESET;
            calibrating <= 1'b1;
            zeroing     <= 1'b0;
            finished    <= 1'b0;
        end else if (started && !finished) begin
            step <= step + 4'd1;

            if (step == WAIT_LAST) begin
                zeroing <= 1'b1;
            end else if (step > WAIT_LAST && step[0]) begin
                zeroing <= 1'b0;
            end else if (step > WAIT_LAST && step < STEP_LAST) begin
                code    <= (cmp ? code : code & ~trial) | (trial >> 1);
                trial   <= trial >> 1;
                zeroing <= 1'b1;
            end else if (step == STEP_LAST) begin
                code        <= cmp ? code : code & ~trial;
                calibrating <= 1'b0;
                finished    <= 1'b1;
            end
        end
    end

    // Sleep and wake-up
    // On the free-running clock, because the search's clock is gated off at
    // done. asleep is set once sleep is seen after done. pd falls with
    // sleep_sync, one edge before asleep clears, and waking then holds the loop
    // for the rest of WAKE_HOLD periods.
    always_ff @(posedge clk or negedge en_level) begin
        if (!en_level) begin
            sleep_meta <= 1'b0;
            sleep_sync <= 1'b0;
            asleep     <= 1'b0;
            waking     <= 2'd0;
        end else begin
            sleep_meta <= sleep;
            sleep_sync <= sleep_meta;
            if (finished && sleep_sync) begin
                asleep <= 1'b1;
                waking <= 2'd0;
            end else if (asleep) begin
                asleep <= 1'b0;
                waking <= WAKE_HOLD - 2'd1;
            end else if (waking != 2'd0) begin
                waking <= waking - 2'd1;
            end
        end
    end

endmodule
