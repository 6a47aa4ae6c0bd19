`timescale 1ns/1ps

// Model of the regulator through enable and the load step of the model bench
module model_step;

    real vin = 1.8;
    real vref = 0.6;
    real iload = 100.0e-6;
    real vout;
    logic vddl = 1'b1;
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
        .VDDL  (vddl),
        .CLK   (clk),
        .EN    (en),
        .DONE  (done)
    );

    always #500 clk = !clk;

    // Enable at 1 us, 100 uA to 20 mA at 40 us and back at 60 us, 1 us edges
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
        $fclose(file);
        $finish;
    end

    always #1 if ($realtime >= 1000) $fwrite(file, "%.4e %.7e %.7e %.7e\n", $realtime * 1.0e-9, vout, dut.vg, dut.v1);

    always @(posedge done) $display("code %0d", dut.trim);

endmodule
