`timescale 1ns/1ps

// Real-number model of the whole skaldo regulator for the processor chip's
// simulations. The real calibration FSM runs inside it, and around it we
// integrate the three nodes of the loop (V1, GATE and VOUT) with a fixed step,
// writing stage 1, stage 2 and the pass device as the currents of their
// devices. While CAL holds the loop, stage 1 and stage 2 still run with FB on
// VREF, so V1 and the class-AB drive are where the transistors leave them
// when the loop is released. In power-down (EN low, or SLEEP after DONE)
// every stage is off and VIN draws only the leakage, and when it ends the
// stages wait bias_start_s for the bias. VSEL moves the feedback from half of
// VOUT to 0.6 of it. Every parameter is a variable with the typical corner's figure as
// default, set by a plusarg of its own name (+integrator_Hz=6.7e5) as the
// model bench prints it.
module skaldo_model (
    input  real  VIN,
    input  real  VREF,
    input  real  ILOAD,
    output real  VOUT,
    output real  IVIN,
    input  logic VDDL,
    input  logic SLEEP,
    input  logic VSEL,
    input  logic CLK,
    input  logic EN,
    output logic DONE
);

    localparam real PI = 3.141592653589793;

    // The always block runs every step_ns and integrates over substeps,
    // because the output node's fastest time constant at 20 mA is about 2 ns
    parameter real step_ns = 1.0;
    parameter int  substeps = 10;
    parameter int  held_ticks = 10;

    // Offset and trim
    // offset_v is stage 1's input-referred offset, positive when it raises
    // VOUT before calibration: VOUT = 2 (VREF + offset_v + correction), with
    // the trim correction (code - 16) x trim_step_v. Code 16 (10000) is
    // mid-scale and a higher code raises VOUT, as on the transistors. During
    // CAL one more DAC unit lowers the correction by half a step, and cmp is 1
    // (keep the trial bit) while offset_v + (code - 16.5) x trim_step_v is
    // negative, that is while VOUT would still be low. The search therefore
    // stores 16 - round(offset_v / trim_step_v), clamped to 0..31, with an
    // exact half step going to the lower code.
    real offset_v = 1.16e-3;
    real trim_step_v = 1.69e-3;

    // VIN-present trip
    real vinok_trip_V = 1.6;

    // Power-down and the second output voltage
    real bias_start_s = 0.985e-6;    // end of power-down to PB within 5 mV of rest
    real sleep_A = 2.48e-9;          // VIN current in power-down
    real quiescent_A = 48.20e-6;     // VIN current beside the pass device's, 100 uA
    real vout_1v0_offset_V = 0.2e-6; // VOUT at VSEL high less VOUT at VSEL low / 1.2

    // Figures of the model bench (typical corner)
    real integrator_Hz = 6.72e5;     // loop gain K / f below the crossing, 100 uA
    real tail_A = 5.05e-6;           // stage 1 tail (MP0)
    real pair_gm_S = 30.2e-6;        // gm of each input device (MPF)
    real mirror_A = 2.92e-6;         // MN4, the diode on M
    real mirror_gm_S = 35.3e-6;
    real mirror_pole_Hz = 17.1e6;    // node M, MN4's gm over the gates on M
    real ccf_F = 3.00e-12;           // Ccf, VOUT to Y
    real rcf_ohm = 14.9e3;           // Rcf
    real cascode_gm_S = 62.7e-6;     // MN6, into Y
    real filter_pole_Hz = 13.3e3;    // M08's gate filter, M to MF
    real pulldown_A = 14.7e-6;       // M08, stage 2 pull-down
    real pulldown_gm_S = 224.0e-6;
    real stage2_A = 4.92e-6;         // M05, stage 2 input
    real stage2_gm_S = 26.9e-6;
    real pullup_ratio = 2.99;        // M06 / M05
    real pullup_vdsat_V = 0.164;     // M06's saturation voltage at rest
    real pulldown_gds_S = 1.70e-6;   // M08's output conductance at rest
    real pulldown_vdsat_V = 0.135;   // M08's saturation voltage at rest
    real pullref_A = 3.27e-6;        // M10, class-AB reference
    real pull_rest_V = 0.165;        // PULL at rest
    real pull_on_V = 0.617;          // M14's threshold
    real pull_F = 94.5e-15;          // PULL, gates of M11 and M14
    real push_rest_V = 0.0715;       // VIN - PUSH at rest
    real push_on_V = 0.661;          // M17's threshold
    real push_F = 63.5e-15;          // PUSH, gates of M18 and M17
    real pass_vt_V = 0.567;          // pass device EKV threshold (Vsg)
    real pass_slope_V = 0.0698;      // 2 n Ut of the pass device
    real pass_is_A = 4.08e-4;        // EKV specific current
    real ron_ohm = 6.0;              // pass device at the dropout point, 20 mA
    real rout_ohm = 1.45e-3;         // DC output resistance (load regulation)
    real line_reg = -8.6e-5;         // dVOUT / dVIN above dropout
    real vin_nominal_V = 1.8;        // VIN of the figures
    real cgate_vin_F = 2.09e-12;     // GATE to VIN (pass Cgs and Cgb)
    real cgate_vout_F = 2.33e-12;    // GATE to VOUT (Cm2 and Cgd)
    real cgate_vin_20m_F = 2.75e-12; // the same at 20 mA
    real cgate_vout_20m_F = 3.04e-12;
    real vsg_100u_V = 0.540;         // pass device Vsg at 100 uA and 20 mA
    real vsg_20m_V = 1.052;

    // Class-AB ratios, fixed by the schematic
    real pull_ratio = 20.0;          // M11 / M14
    real push_ratio = 10.0;          // M18 / M17
    real push_ref_ratio = 2.3;       // M15 / M12

    // Design values
    real cout_F = 100.5e-12;         // domain load and VOUT wiring
    real rdiv_ohm = 150.0e3;
    real beta_1v2 = 0.5;
    real beta_1v0 = 0.6;
    real cv1_F = 0.3e-12;            // V1 to ground
    real cgate_F = 0.4e-12;          // GATE to ground (stage 2 drains, wiring)
    real v1_rest_V = 0.9;            // V1 in regulation, 0.80 to 0.96 V (bias bench)
    real v1_floor_V = 0.0795;        // lowest and highest V1 with the loop held
    real v1_ceiling_V = 1.309;

    // Derived figures
    real cm1, branch_ohm;

    // Node states (v1 is V1 less its level at rest) and the inverse of the
    // capacitance matrix
    real v1, vg, vo;
    real m11, m12, m13, m22, m23, m33;

    // Calibration FSM
    logic       vinok, cmp, cal, az, pd;
    logic [4:0] trim;

    skaldo_cal fsm (
        .clk   (CLK & VDDL),
        .en    (EN & VDDL),
        .vinok (vinok),
        .cmp   (cmp),
        .sleep (SLEEP & VDDL),
        .trim  (trim),
        .cal   (cal),
        .az    (az),
        .done  (DONE),
        .pd    (pd)
    );

    always_comb begin
        vinok = VIN > vinok_trip_V;
        cmp = offset_v + ($itor(trim) - 16.5) * trim_step_v < 0.0;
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

    // Stage 2's output devices leave saturation: tanh(2 Vds / Vdsat) follows
    // M06's current within 3% of the rest current from Vsd 0.05 to 0.35 V at fast_hot
    function automatic real triode(input real vds, input real vdsat);
        return vds <= 0.0 ? 0.0 : $tanh(2.0 * vds / vdsat);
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
        bias_start_s = take("bias_start_s", bias_start_s);
        sleep_A = take("sleep_A", sleep_A);
        quiescent_A = take("quiescent_A", quiescent_A);
        vout_1v0_offset_V = take("vout_1v0_offset_V", vout_1v0_offset_V);
        integrator_Hz = take("integrator_Hz", integrator_Hz);
        tail_A = take("tail_A", tail_A);
        pair_gm_S = take("pair_gm_S", pair_gm_S);
        mirror_A = take("mirror_A", mirror_A);
        mirror_gm_S = take("mirror_gm_S", mirror_gm_S);
        mirror_pole_Hz = take("mirror_pole_Hz", mirror_pole_Hz);
        ccf_F = take("ccf_F", ccf_F);
        rcf_ohm = take("rcf_ohm", rcf_ohm);
        cascode_gm_S = take("cascode_gm_S", cascode_gm_S);
        filter_pole_Hz = take("filter_pole_Hz", filter_pole_Hz);
        pullref_A = take("pullref_A", pullref_A);
        pull_rest_V = take("pull_rest_V", pull_rest_V);
        pull_on_V = take("pull_on_V", pull_on_V);
        pull_F = take("pull_F", pull_F);
        push_rest_V = take("push_rest_V", push_rest_V);
        push_on_V = take("push_on_V", push_on_V);
        push_F = take("push_F", push_F);
        pull_ratio = take("pull_ratio", pull_ratio);
        push_ratio = take("push_ratio", push_ratio);
        push_ref_ratio = take("push_ref_ratio", push_ref_ratio);
        pulldown_A = take("pulldown_A", pulldown_A);
        pulldown_gm_S = take("pulldown_gm_S", pulldown_gm_S);
        stage2_A = take("stage2_A", stage2_A);
        stage2_gm_S = take("stage2_gm_S", stage2_gm_S);
        pullup_ratio = take("pullup_ratio", pullup_ratio);
        pullup_vdsat_V = take("pullup_vdsat_V", pullup_vdsat_V);
        pulldown_gds_S = take("pulldown_gds_S", pulldown_gds_S);
        pulldown_vdsat_V = take("pulldown_vdsat_V", pulldown_vdsat_V);
        pass_vt_V = take("pass_vt_V", pass_vt_V);
        pass_slope_V = take("pass_slope_V", pass_slope_V);
        pass_is_A = take("pass_is_A", pass_is_A);
        ron_ohm = take("ron_ohm", ron_ohm);
        rout_ohm = take("rout_ohm", rout_ohm);
        line_reg = take("line_reg", line_reg);
        vin_nominal_V = take("vin_nominal_V", vin_nominal_V);
        cgate_vin_F = take("cgate_vin_F", cgate_vin_F);
        cgate_vout_F = take("cgate_vout_F", cgate_vout_F);
        cgate_vin_20m_F = take("cgate_vin_20m_F", cgate_vin_20m_F);
        cgate_vout_20m_F = take("cgate_vout_20m_F", cgate_vout_20m_F);
        vsg_100u_V = take("vsg_100u_V", vsg_100u_V);
        vsg_20m_V = take("vsg_20m_V", vsg_20m_V);
        cout_F = take("cout_F", cout_F);
        rdiv_ohm = take("rdiv_ohm", rdiv_ohm);
        cv1_F = take("cv1_F", cv1_F);
        cgate_F = take("cgate_F", cgate_F);
        v1_rest_V = take("v1_rest_V", v1_rest_V);
        v1_floor_V = take("v1_floor_V", v1_floor_V);
        v1_ceiling_V = take("v1_ceiling_V", v1_ceiling_V);
    end

    // Derived figures
    // Below the Ccf branch's corner stage 1 is the integrator
    // beta gm / (2 pi f (Cm1 - Ccf)) of the loop, so Cm1 comes from the
    // measured crossing (at 1.2 V) and Ccf.
    task automatic derive();
        cm1 = beta_1v2 * pair_gm_S / (2.0 * PI * integrator_Hz) + ccf_F;
        branch_ohm = rcf_ohm + 1.0 / cascode_gm_S;
        capacitances(vsg_100u_V);
    endtask

    // The pass device's gate capacitances go linearly in Vsg from their
    // figures at 100 uA to those at 20 mA.
    // C dv/dt = i, C = [a11 0 -cm1; 0 a22 -cgo; -cm1 -cgo a33]
    task automatic capacitances(input real vsg);
        real x, to_vin, to_vout, a11, a22, a33, det;
        x = (vsg - vsg_100u_V) / (vsg_20m_V - vsg_100u_V);
        if (x < 0.0) x = 0.0;
        if (x > 1.0) x = 1.0;
        to_vin = cgate_vin_F + x * (cgate_vin_20m_F - cgate_vin_F);
        to_vout = cgate_vout_F + x * (cgate_vout_20m_F - cgate_vout_F);
        a11 = cv1_F + cm1;
        a22 = cgate_F + to_vin + to_vout;
        a33 = cout_F + cm1 + to_vout;
        det = a11 * (a22 * a33 - to_vout ** 2) - cm1 ** 2 * a22;
        m11 = (a22 * a33 - to_vout ** 2) / det;
        m12 = cm1 * to_vout / det;
        m13 = cm1 * a22 / det;
        m22 = (a11 * a33 - cm1 ** 2) / det;
        m23 = a11 * to_vout / det;
        m33 = a11 * a22 / det;
    endtask

    // Loop
    // The error e is the feedback against the reference, moved by the
    // residual offset and by the static load and line regulation. The pair
    // splits the tail, each side moving by tail_A / 2 tanh(gm e / tail_A),
    // and MN5 hands the other side to V1 through the pole of node M. The Ccf
    // branch takes its current from VOUT into Y, which adds to the diode's
    // current and so reaches V1 inverted. Out of Y it can take no more than
    // the diode carries. M05 follows a square law on V1 and
    // M06 mirrors it onto GATE. M08 pulls GATE down from MF, which is node M
    // behind the pole of node M and the Rf-Cf low-pass. We carry M and MF as
    // gate voltages from rest (MN4's and M08's gm/Id turn them into currents).
    // The class-AB devices compare copies of M05 (M13, M16) with M10's
    // reference on MF: M11 sinks pull_ratio times the shortfall of M05's
    // current below pullref_A, M18 sources push_ratio times its excess over
    // push_ref_ratio x pullref_A. Both are off at rest. The pull-up and the
    // pull-down lose current as GATE nears their rails, and M08's output
    // conductance leaves V1 slightly lower at heavy load.
    real dt, target, error_v, split, i1, mirror, drive, i_stage2, i_up, i_down, i_pass;
    real m_v, mf_v, i_pulldown, i_pullref, shortfall, excess, v_pull, v_push;
    real v_ccf, i_ccf, i_diode;
    real f1, fg, fo, vin_now, iload_now, vg_rest;
    real beta, level_shift, bias_since, feedback, dt_now;
    int steps_now, held_count;
    logic off, held;

    initial begin
        #0;
        derive();
        dt = step_ns * 1.0e-9 / substeps;
        v1 = 0.0;
        vg = 0.0;
        vo = 0.0;
        mirror = mirror_A;
        mf_v = 0.0;
        v_pull = pull_rest_V;
        v_push = push_rest_V;
        v_ccf = 0.0;
        bias_since = 0.0;
    end

    always #(step_ns) begin
        vin_now = VIN;
        iload_now = ILOAD;

        // Bias start
        // PB needs bias_start_s after power-down to reach its level, and
        // until then no stage has current
        if (pd !== 1'b0)
            bias_since = $realtime;
        off = pd !== 1'b0 || ($realtime - bias_since) * 1.0e-9 < bias_start_s;
        held = off || cal !== 1'b0;

        // Output level
        // The static load and line regulation are kept the same at 1.0 V
        beta = VSEL === 1'b1 ? beta_1v0 : beta_1v2;
        level_shift = VSEL === 1'b1 ? beta_1v0 * vout_1v0_offset_V : 0.0;

        if (off) begin
            // every node at rest, pass device off, VOUT clamped
            v1 = 0.0;
            vg = vin_now;
            vo = 0.0;
            mirror = mirror_A;
            mf_v = 0.0;
            v_pull = pull_rest_V;
            v_push = push_rest_V;
            v_ccf = 0.0;
        end else begin
            // While CAL is high, FB is on VREF and the CAL unit takes half a
            // step off the correction
            vg_rest = vin_now - vsg_100u_V;
            // The held loop moves slowly, so it takes one step every
            // held_ticks ticks, with node M at its steady state
            if (held) begin
                held_count = held_count + 1;
                steps_now = held_count % held_ticks == 0 ? 1 : 0;
                dt_now = dt * substeps * held_ticks;
            end else begin
                held_count = 0;
                steps_now = substeps;
                dt_now = dt;
            end
            if (held)
                target = VREF + offset_v + ($itor(trim) - 16.5) * trim_step_v;
            else
                target = VREF + offset_v + ($itor(trim) - 16.0) * trim_step_v + level_shift
                    - beta * (rout_ohm * iload_now - line_reg * (vin_now - vin_nominal_V));
            for (int k = 0; k < steps_now; k++) begin
                feedback = held ? VREF : beta * vo;
                error_v = feedback - target;
                split = 0.5 * tail_A * $tanh(pair_gm_S * error_v / tail_A);

                // Ccf branch into Y
                i_diode = mirror_A - split;
                i_ccf = (vo - v_ccf) / branch_ohm;
                if (i_ccf < -i_diode) i_ccf = -i_diode;
                v_ccf = v_ccf + dt_now * i_ccf / ccf_F;

                // node M, V1 and M08's filter
                if (held)
                    mirror = i_diode + i_ccf;
                else
                    mirror = mirror + dt_now * 2.0 * PI * mirror_pole_Hz * (i_diode + i_ccf - mirror);
                i1 = split - (mirror - mirror_A);
                if (mirror < 1.0e-3 * mirror_A) mirror = 1.0e-3 * mirror_A;
                m_v = $ln(mirror / mirror_A) * mirror_A / mirror_gm_S;
                if (held)
                    mf_v = m_v;
                else
                    mf_v = mf_v + dt_now * 2.0 * PI * filter_pole_Hz * (m_v - mf_v);
                i_pulldown = pulldown_A * $exp(pulldown_gm_S / pulldown_A * mf_v);
                i_pullref = pullref_A * i_pulldown / pulldown_A;

                // stage 2 and the class-AB drive
                drive = 1.0 + stage2_gm_S * v1 / (2.0 * stage2_A);
                i_stage2 = drive > 0.0 ? stage2_A * drive * drive : 0.0;
                shortfall = i_pullref - i_stage2;
                excess = i_stage2 - push_ref_ratio * i_pullref;
                v_pull = v_pull + dt_now * shortfall / pull_F;
                if (v_pull > pull_on_V) v_pull = pull_on_V;
                if (v_pull < pull_rest_V) v_pull = pull_rest_V;
                v_push = v_push + dt_now * excess / push_F;
                if (v_push > push_on_V) v_push = push_on_V;
                if (v_push < push_rest_V) v_push = push_rest_V;
                i_up = pullup_ratio * i_stage2;
                if (v_push >= push_on_V && excess > 0.0)
                    i_up = i_up + push_ratio * excess;
                i_down = i_pulldown * (1.0 + pulldown_gds_S / pulldown_A * (vg - vg_rest));
                if (v_pull >= pull_on_V && shortfall > 0.0)
                    i_down = i_down + pull_ratio * shortfall;
                i_up = i_up * triode(vin_now - vg, pullup_vdsat_V) / triode(vsg_100u_V, pullup_vdsat_V);
                i_down = i_down * triode(vg, pulldown_vdsat_V) / triode(vg_rest, pulldown_vdsat_V);

                if (held) begin
                    // GATE and VOUT held, so V1 sees Cm1 to ground; AZ resets it
                    i_pass = 0.0;
                    vg = vin_now;
                    vo = 0.0;
                    v1 = az === 1'b1 ? 0.0 : v1 + dt_now * i1 / (cv1_F + cm1);
                end else begin
                    i_pass = pass_current(vin_now - vg, vin_now - vo);
                    capacitances(vin_now - vg);
                    f1 = i1;
                    fg = i_up - i_down;
                    fo = i_pass - iload_now - vo / rdiv_ohm - i_ccf;
                    v1 = v1 + dt_now * (m11 * f1 + m12 * fg + m13 * fo);
                    vg = vg + dt_now * (m12 * f1 + m22 * fg + m23 * fo);
                    vo = vo + dt_now * (m13 * f1 + m23 * fg + m33 * fo);
                end

                // V1 and GATE stay within their rails, so the loop does not
                // wind up in dropout
                if (v1 > v1_ceiling_V - v1_rest_V) v1 = v1_ceiling_V - v1_rest_V;
                if (v1 > vin_now - v1_rest_V) v1 = vin_now - v1_rest_V;
                if (v1 < v1_floor_V - v1_rest_V) v1 = v1_floor_V - v1_rest_V;
                if (vg > vin_now) vg = vin_now;
                if (vg < 0.0) vg = 0.0;
                if (vo < 0.0) vo = 0.0;
            end
        end
        VOUT = vo;
        if (pd !== 1'b0)
            IVIN = sleep_A;
        else
            IVIN = quiescent_A + (held ? 0.0 : i_pass);
    end

endmodule
