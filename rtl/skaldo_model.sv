`timescale 1ns/1ps

// Real-number model of the whole skaldo regulator for the processor chip's
// simulations. The calibration FSM is the real skaldo_cal. Around it we model
// the three nodes of the loop (V1, GATE and VOUT) with their capacitors,
// stage 1 and stage 2 as saturating transconductors and the pass device as a
// fitted EKV curve, integrated with a fixed step. Every parameter can be set
// by a plusarg of its own name (+integrator_Hz=2.2e5), as the model bench
// prints it; the defaults are the figures of the typical corner.
module skaldo_model (
    input  real  VIN,
    input  real  VREF,
    input  real  ILOAD,
    output real  VOUT,
    input  logic VDDL,
    input  logic CLK,
    input  logic EN,
    output logic DONE
);

    localparam real PI = 3.141592653589793;

    // The always block runs every step_ns and integrates over substeps,
    // because the output node's fastest time constant at 20 mA is about 2 ns
    parameter real step_ns = 1.0;
    parameter int  substeps = 20;

    // Offset and trim
    // offset_v is stage 1's input-referred offset, positive when it raises
    // VOUT before calibration: VOUT = 2 (VREF + offset_v - correction), with
    // the trim correction (code - 16) x trim_step_v. Code 16 (10000) is
    // mid-scale and a higher code lowers VOUT. During CAL one more DAC unit
    // takes half a step off the correction, and cmp is 1 (keep the trial
    // bit) while offset_v - (code - 16.5) x trim_step_v is positive. The
    // search therefore stores round(offset_v / trim_step_v) + 16, clamped to
    // 0..31, with an exact half step rounded down.
    real offset_v = 0.0;
    real trim_step_v = 1.1e-3;

    // VIN-present trip
    real vinok_trip_V = 1.6;

    // Figures of the model bench (typical corner)
    real integrator_Hz = 2.17e5;     // loop gain K / f below the crossing, 100 uA
    real zero_Hz = 4.05e5;           // feed-forward zero of the loop gain, 100 uA
    real slew_V_per_us = 0.45;       // VOUT rising after CAL falls
    real pass_vt_V = 0.567;          // pass device EKV threshold (Vsg)
    real pass_slope_V = 0.0699;      // 2 n Ut of the pass device
    real pass_is_A = 4.08e-4;        // EKV specific current
    real ron_ohm = 7.5;              // pass device at the dropout point, 20 mA
    real rout_ohm = 1.5e-3;          // DC output resistance (load regulation)
    real line_reg = 1.0e-4;          // dVOUT / dVIN above dropout
    real vin_nominal_V = 1.8;        // VIN of the figures
    real cgate_vin_F = 2.09e-12;     // GATE to VIN (pass Cgs and Cgb)
    real cgate_vout_F = 6.33e-12;    // GATE to VOUT (Cm2 and Cgd)

    // Design values
    real cout_F = 100.5e-12;         // domain load and VOUT wiring
    real rdiv_ohm = 150.0e3;
    real beta = 0.5;
    real cm1_F = 11.0e-12;           // Cm1 and Ccf, V1 to VOUT
    real cv1_F = 0.3e-12;            // V1 to ground
    real cgate_F = 0.4e-12;          // GATE to ground (stage 2 drains, wiring)

    // Derived loop figures
    real gm1, gm2, itail, istage2;

    // Node states (v1 is V1 less its level at rest) and the inverse of the
    // capacitance matrix
    real v1, vg, vo;
    real m11, m12, m13, m22, m23, m33;

    // Calibration FSM
    logic       vinok, cmp, cal, az;
    logic [4:0] trim;

    skaldo_cal fsm (
        .clk   (CLK & VDDL),
        .en    (EN & VDDL),
        .vinok (vinok),
        .cmp   (cmp),
        .trim  (trim),
        .cal   (cal),
        .az    (az),
        .done  (DONE)
    );

    always_comb begin
        vinok = VIN > vinok_trip_V;
        cmp = offset_v - ($itor(trim) - 16.5) * trim_step_v > 0.0;
    end

    // Pass device
    // EKV saturation current, and a tanh for the triode region that gives
    // VOUT = VIN - ILOAD x ron_ohm in dropout
    function automatic real pass_current(input real vsg, input real vsd);
        real x, saturated;
        x = (vsg - pass_vt_V) / pass_slope_V;
        saturated = x > 40.0 ? pass_is_A * x * x : pass_is_A * $ln(1.0 + $exp(x)) ** 2;
        if (vsd <= 0.0)
            return 0.0;
        return saturated * $tanh(vsd / (saturated * ron_ohm));
    endfunction

    // Parameters from plusargs
    function automatic real take(input string name, input real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given))
            return given;
        return value;
    endfunction

    initial begin
        offset_v = take("offset_v", offset_v);
        trim_step_v = take("trim_step_v", trim_step_v);
        vinok_trip_V = take("vinok_trip_V", vinok_trip_V);
        integrator_Hz = take("integrator_Hz", integrator_Hz);
        zero_Hz = take("zero_Hz", zero_Hz);
        slew_V_per_us = take("slew_V_per_us", slew_V_per_us);
        pass_vt_V = take("pass_vt_V", pass_vt_V);
        pass_slope_V = take("pass_slope_V", pass_slope_V);
        pass_is_A = take("pass_is_A", pass_is_A);
        ron_ohm = take("ron_ohm", ron_ohm);
        rout_ohm = take("rout_ohm", rout_ohm);
        line_reg = take("line_reg", line_reg);
        vin_nominal_V = take("vin_nominal_V", vin_nominal_V);
        cgate_vin_F = take("cgate_vin_F", cgate_vin_F);
        cgate_vout_F = take("cgate_vout_F", cgate_vout_F);
        cout_F = take("cout_F", cout_F);
        rdiv_ohm = take("rdiv_ohm", rdiv_ohm);
        cm1_F = take("cm1_F", cm1_F);
        cv1_F = take("cv1_F", cv1_F);
        cgate_F = take("cgate_F", cgate_F);
    end

    // Derived figures
    // Stage 1 is the integrator beta gm1 / (2 pi f cm1) of the loop and slews
    // VOUT at itail / cm1. M08 mirrors half the tail with a ratio of 6, so
    // stage 2 runs at 3 itail and the feed-forward gm is 3 gm1; the zero
    // where the feed-forward path meets the Miller path is then at
    // gm2 / (2 pi 3 cm1).
    task automatic derive();
        real a11, a22, a33, det;
        gm1 = 2.0 * PI * integrator_Hz * cm1_F / beta;
        itail = slew_V_per_us * 1.0e6 * cm1_F;
        istage2 = 3.0 * itail;
        gm2 = 2.0 * PI * zero_Hz * 3.0 * cm1_F;

        // C dv/dt = i, C = [a11 0 -cm1; 0 a22 -cgo; -cm1 -cgo a33]
        a11 = cv1_F + cm1_F;
        a22 = cgate_F + cgate_vin_F + cgate_vout_F;
        a33 = cout_F + cm1_F + cgate_vout_F;
        det = a11 * (a22 * a33 - cgate_vout_F ** 2) - cm1_F ** 2 * a22;
        m11 = (a22 * a33 - cgate_vout_F ** 2) / det;
        m12 = cm1_F * cgate_vout_F / det;
        m13 = cm1_F * a22 / det;
        m22 = (a11 * a33 - cm1_F ** 2) / det;
        m23 = a11 * cgate_vout_F / det;
        m33 = a11 * a22 / det;
    endtask

    // Loop
    // Stage 1 drives V1 with itail tanh(gm1 e / itail), e being the feedback
    // error against the reference, moved by the residual offset and by the
    // static load and line regulation. Stage 2 pulls GATE up through M06,
    // twice M05's square law on V1, and down through M08, which follows
    // MPF's half of the tail and so carries the feed-forward path.
    real dt, target, error_v, i1, drive, i_up, i_down, i_pass;
    real f1, fg, fo, vin_now, iload_now;

    initial begin
        #0;
        derive();
        dt = step_ns * 1.0e-9 / substeps;
        v1 = 0.0;
        vg = 0.0;
        vo = 0.0;
    end

    always #(step_ns) begin
        vin_now = VIN;
        iload_now = ILOAD;
        if (cal || !EN || !VDDL) begin
            // pass device held off, VOUT clamped, V1 reset
            v1 = 0.0;
            vg = vin_now;
            vo = 0.0;
        end else begin
            target = VREF + offset_v - ($itor(trim) - 16.0) * trim_step_v
                - 0.5 * (rout_ohm * iload_now - line_reg * (vin_now - vin_nominal_V));
            for (int k = 0; k < substeps; k++) begin
                error_v = beta * vo - target;
                i1 = itail * $tanh(gm1 * error_v / itail);
                drive = 1.0 + gm2 * v1 / (2.0 * istage2);
                i_up = drive > 0.0 ? istage2 * drive * drive : 0.0;
                i_down = istage2 * (1.0 - i1 / itail);
                i_pass = pass_current(vin_now - vg, vin_now - vo);

                f1 = i1;
                fg = i_up - i_down;
                fo = i_pass - iload_now - vo / rdiv_ohm;
                v1 = v1 + dt * (m11 * f1 + m12 * fg + m13 * fo);
                vg = vg + dt * (m12 * f1 + m22 * fg + m23 * fo);
                vo = vo + dt * (m13 * f1 + m23 * fg + m33 * fo);

                // stage 2 cannot drive GATE past its rails
                if (vg > vin_now) vg = vin_now;
                if (vg < 0.0) vg = 0.0;
                if (vo < 0.0) vo = 0.0;
            end
        end
        VOUT = vo;
    end

endmodule
