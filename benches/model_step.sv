`timescale 1ns/1ps

// Model of the regulator through enable, the load step and the wake-up of the model bench
module model_step;

    real vin = 1.8;
    real vref = 0.6;
    real iload = 100.0e-6;
    real vout;
    real ivin;
    real rload = 0.0;
    logic vddl = 1'b1;
    logic sleep = 1'b0;
    logic clk = 1'b0;
    logic en = 1'b0;
    logic done;
    string out;
    integer file;

    skaldo_model dut (
        .VIN   (vin),
        .VREF  (vref),
        .ILOAD (iload),
        .VOUT  (vout),
        .IVIN  (ivin),
        .VDDL  (vddl),
        .SLEEP (sleep),
        .VSEL  (1'b0),
        .CLK   (clk),
        .EN    (en),
        .DONE  (done)
    );

    always #500 clk = !clk;

    // Enable at 1 us, 100 uA to 20 mA at 40 us and back at 60 us, 1 us edges.
    // Then 1.2 kOhm from 85 us, SLEEP high from 85.75 to 95.75 us, and 20 us
    // of wake-up after pd falls.
    initial begin
        if (!$value$plusargs("vin=%f", vin)) vin = 1.8;
        if (!$value$plusargs("out=%s", out)) out = "model_step.txt";
        file = $fopen(out, "w");
        #1000 en = 1'b1;
        #39000;
        for (int k = 1; k <= 1000; k++) #1 iload = 100.0e-6 + k * 19.9e-6;
        #19000;
        for (int k = 1; k <= 1000; k++) #1 iload = 20.0e-3 - k * 19.9e-6;
        #19010;
        if (!done) $display("error: calibration not done");
        #5000 rload = 1.2e3;
        @(posedge clk) #250 sleep = 1'b1;
        #10000 sleep = 1'b0;
        @(negedge dut.pd);
        $display("wake %.4e", $realtime * 1.0e-9);
        #20500;
        if (!done) $display("error: not awake");
        $fclose(file);
        $finish;
    end

    always #1 if (rload > 0.0) iload = vout / rload;

    always #1 if ($realtime >= 1000) $fwrite(file, "%.4e %.7e %.7e %.7e\n", $realtime * 1.0e-9, vout, dut.vg, dut.v1);

    always @(posedge done) $display("code %0d", dut.trim);

endmodule
