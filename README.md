# skaldo

skaldo is a capacitor-less, self-calibrating 1.2 V low-dropout regulator on
IHP SG13G2 for one processor core domain. It supplies 100 uA to 20 mA into the
domain's 100 pF of on-chip capacitance, from VIN of 1.7 to 3.6 V and -40 to
105 C, with every analog device an sg13_hv MOS. It follows the three-stage
structure of "A Low-Dropout Regulator for SoC With Q-Reduction" (Lau, Mok and
Leung, section II): a pMOS-input first stage whose mirror diode is the
current buffer, with Ccf and Rcf from VOUT into that diode side, a
non-inverting push-pull second stage with a class-AB drive of GATE, and a
common-source pMOS pass device. Ccf's current reaches V1 inverted and damps
the complex pair that moves with the pass device's gm; the second stage's
pull-down M08 sees the mirror through a low-pass, so that current stays off
GATE. A 5-bit current-steering DAC trims the first stage's offset, and a SAR
state machine in SystemVerilog, on the always-on logic supply VDDL, finds the
code at every enable, using the amplifier as its own comparator. A vinok leaf
holds the search until VIN is present. A real-number SystemVerilog model of
the whole regulator stands in for it in the processor chip's simulations. The
datasheet is doc/datasheet.rst.

```
 VREF ──────────────┬───────────────────────────────┐
                    │ calswitch (CAL: FB <- VREF,   │
 VFB ─── divider ───┤  GATE <- VIN, VOUT <- VSS)    │
   ^                v                                v
   │   IBIAS ─> stage1 ── V1 ──> stage2 ── GATE ──> pass ──┬── VOUT (100 pF, load)
   │             │  ^  M ─ Rf,Cf ─^ (M08, class AB) Cm2 ──┤
   │   trimdac ──┘  │ X,Y                                  │
   │    ^           buffer (MN3/MN6; Ccf+Rcf VOUT -> Y) <──┤
   │    │                     Cm1: V1 <-> VOUT <───────────┤
   │  levelshift x7 <── skaldo_cal (SV FSM, VDDL) <── CMP ── sense (V1 reset to VR1, CAL)
   │                        ^ VINOK <── vinok (3/8 VIN against VREF)
   └──────────────────────────────────────────────────────┘
```

## Results

Figures are the worst over the four corners (tt, slow_cold, slow_hot,
fast_hot), and over the 30 mismatch samples at tt where a row has them, as
printed by `signoff run signoff/skaldo.toml` and `signoff run
signoff/core.toml` in `.ci/run` on a clean clone of the present design. The
core (stage 1, buffer, stage 2, trim DAC, Cm1 and Ccf) is drawn, and each
bench that names it simulates it extracted; the pass device, divider,
shifters, switches, sense stage and vinok are schematics. The bias, dac and
offset benches take the core's schematic, because they need named devices or
inner nets, and the C-only extraction leaves the operating point unchanged.
signoff's own lines say "met on the schematic" for every row, because the
blocks beside the core have no layout. No figure comes from the model except
the model's own row. The last column names the bench and the view of the core.
doc/datasheet.rst gives minimum, typical and maximum of each row.

| Row | Specification | Result | Worst at | Bench, view |
|---|---|---|---|---|
| regulation_tt, regulation | within 2% after calibration, 0.1 to 20 mA | 0.091%; 0.364% | tt; fast_hot | enable, extracted core |
| phase_margin | at least 45 deg, 100 uA to 20 mA | 105.5 deg | slow_hot | stability, extracted core |
| phase_margin_50u (stretch) | at least 45 deg at 50 uA | 108.2 deg | slow_hot | stability, extracted core |
| gain_margin (project) | at least 10 dB, 100 uA to 20 mA | 19.9 dB | fast_hot | stability, extracted core |
| gain_margin_50u (stretch) | at least 10 dB at 50 uA | 17.4 dB | fast_hot | stability, extracted core |
| step_decay (project) | second to first peak at most 0.30, 100 uA to 20 mA | 0.284 | fast_hot | stability, extracted core |
| step_decay_50u (stretch) | the same at 50 uA | 0.443 | fast_hot | stability, extracted core |
| headroom (project) | Vds - Vdsat at least 100 mV | 104.6 mV | slow_cold | bias, core schematic |
| load_step_undershoot | at most 250 mV, 100 uA to 20 mA in 1 us | 228.3 mV | slow_hot | load_step, extracted core |
| load_step_overshoot | at most 250 mV, 20 mA to 100 uA in 1 us | 212.1 mV | slow_hot | load_step, extracted core |
| dropout | at most 350 mV at 20 mA | 150.5 mV | slow_hot | dropout, extracted core |
| dropout_fsm (project) | the same with the FSM and vinok acting, VIN ramped down | 267.2 mV | slow_cold | dropout_fsm, extracted core |
| vout_calibrated | within 12 mV at 1 mA | 1.09 mV | tt | trim, extracted core |
| vout_calibrated_mismatch | the same over 30 samples | 3.45 mV | sample 1 | trim, extracted core |
| vout_uncalibrated, _mismatch (stretch, reported) | error before calibration | 2.93 mV; 10.54 mV | fast_hot; sample 1 | trim, extracted core |
| offset_plus, offset_minus (project) | within 12 mV with about 5 mV of added offset | 4.05; 4.45 mV | fast_hot | offset, core schematic |
| calibration_done | at most 20 us | 14.51 us | slow_cold | enable, extracted core |
| startup_settling | within 2% at 20 us | 1.96% | slow_hot | enable, extracted core |
| startup_settling_1pct (project) | within 1% at 20 us | 1.96% (not met) | slow_hot | enable, extracted core |
| reenable_code (project) | same code on re-enable | 0 | every corner | enable, extracted core |
| dac_dnl, dac_monotonic | below 0.5 LSB, monotonic | 3.5e-6 LSB, 1 | fast_hot | dac, core schematic |
| dac_dnl_mismatch | the same over 30 samples | 0.133 LSB | sample 5 | dac, core schematic |
| ground_current | at most 70 uA at tt, 1.8 V, 100 uA load | 35.0 uA | tt | enable, extracted core |
| psrr_1k (stretch) | at least 45 dB at 1 kHz | 75.1 dB | slow_hot | psrr, extracted core |
| v1_reset_from_low, _from_high (project) | at most 2.5 mV after one AZ period | 0.096; 0.037 mV | slow_cold; slow_hot | sense, extracted core |
| supply_order_vin, _noload, _100u (project) | VOUT at most 50 mV while VIN ramps, EN low | 1.58; 2.02; 1.93 mV | slow_cold | powerup, extracted core |
| supply_order_vddl, _noload, _100u (project) | VOUT at most 50 mV while VDDL falls and returns | 0.013; 0.017; 0.014 mV | fast_hot; slow_hot; fast_hot | powerup, extracted core |
| en_before_vin_vout, _code (project) | EN before VIN: VOUT at most 50 mV, same code | 4.45 mV; 0 | fast_hot; every corner | order, extracted core |
| vinok_trip_rise_low, _high (project) | VINOK rises between 1.5 and 1.7 V | 1.608 to 1.617 V | slow_cold; fast_hot | vinok, extracted core |
| vinok_trip_fall_low, _high (project) | VINOK falls between 1.5 and 1.7 V | 1.583 to 1.588 V | fast_hot; tt | vinok, extracted core |
| dip_done_kept, dip_code_change, dip_vout_error (project) | a VIN dip to 1.2 V keeps DONE and the code, VOUT returns within 12 mV | 1; 0; 0.056 mV | fast_hot | dropout_fsm, extracted core |
| model_agreement | model's load step within 20% of the transistors' | 10.14% | slow_cold | model, extracted core |
| logic_bench, logic_unknown | no failure, no unknown output after reset | 0; 0 | | logic (model around the FSM; Icarus reset test) |
| flow_violations, flow_setup_slack, flow_hold_slack | routed clean, no negative slack with 5% derate | 0; 398.651 ns; 0.142 ns | | flow (OpenROAD on sg13g2_stdcell) |
| core_gain (core alone) | at least 60 dB | 85.9 dB | fast_hot | core, extracted (signoff/core.toml) |
| core DRC and LVS | zero errors, a match | clean; 144 devices and 20 ports match | | signoff/core.toml |

Faults planted by `signoff run` in a copy of the project: the layout slip
(a row of substrate ties removed, caught by LU.b in the core's drc), the logic
slip (two trim bits exchanged, caught by logic_bench) and the model-moving
circuit slip (the pass device at a quarter of its width, caught by dropout)
are caught. ccf_missing (Ccf left out) is not caught, because Ccf does not
carry the damping of the built loop: Cm2 (6 pF) does. Both stand in
`signoff/pending`, q_reduction with its three recorded attempts and a fourth
in doc/compensation.rst; the compensation capacitance is 17.0 pF (Cm1 10.5 pF,
Ccf 0.5 pF, Cm2 6 pF). signoff/skaldo.toml therefore ends in `SIGNOFF OPEN`,
and signoff/core.toml in `SIGNOFF PASS`.

startup_settling is met with little room at slow_hot: DONE rises 14.5 us after
EN, and VOUT, which rises as a transient of the whole loop once the clamp lets
go, is 1.96% short of its final value 20 us after EN against the 2% limit.
The flow's hold slack of 0.142 ns is the removal check of EN at the first
synchroniser stage at the fast corner (doc/flow.rst).

## Getting started

Two commands do all the set-up on a fresh machine of this kind, from a clone:

    make enable    # the whole regulator from enable at typical (tt)
    make test      # known-answer tests of the measurement scripts

`make enable` builds the netlists from the xschem sources, draws the core and
compiles the FSM for d_cosim, then simulates the whole regulator with the FSM
acting; the simulation took 4 min 6 s on one thread (245 s for `make enable`
with the build already made). `make test` prints
`N passed, N failed` as its last line (291 passed, 0 failed).
CI (`.ci/run`) builds everything, runs `make test` and then `signoff run` on
each configuration in `signoff/`.

The project needs these tools on PATH: ngspice 45 with d_cosim and the Icarus
shim, xschem, Icarus Verilog, Magic, KLayout, tclsh 8.6, GNU make, OpenROAD and
Yosys (with read_slang) with the OpenROAD flow scripts under `$FLOW_HOME`, and
`signoff`, the sign-off tool, which runs KLayout and netgen for the core's DRC
and LVS. The IHP SG13G2 kit must be under `$PDK_ROOT`. `make plots` installs
gnuplot from the distribution's gnuplot-nox package if it is missing. Only a
last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means
that all that failed is listed in `signoff/pending`, which CI prints.

The specification asks for two of the kit's rules, LU.b (every N+ area outside
a well within 20 um of a substrate tie) and the spacing beside wide metal, to
be measured by a script of the project's own as well. signoff's drc runs the
kit's own KLayout decks, which hold both rules, and the project writes no check
of what signoff checks, so there is no such script. The planted layout fault
removes a row of substrate ties and is caught by LU.b in that drc.

Other targets, none of them run by CI:

| Target | Does |
|---|---|
| `make signoff` | `signoff run` on every configuration, as CI does |
| `make model-tt` (any corner) | the model bench at one corner into build/model |
| `make logic`, `make flow` | the logic bench and reset test; the OpenROAD flow of `skaldo_cal` |
| `make records` | the runs that the datasheet records: SOA warnings at fast_hot, EN high while VDDL ramps |
| `make plots` | the datasheet's plots in doc/ from the benches at tt, with gnuplot |
| `make datasheet-table` | the datasheet's table of characteristics from build/signoff (after `make signoff`) |
| `make ablation` | stability of five variants (as built, Ccf out, Rcf shorted, Cm2 out, M08 filter out) at tt and fast_hot, on schematics, with each variant's compensation capacitance |
| `make crossings` | each block's shortest bench over the crossings of its ranges |
| `make calibration-mismatch` | the enable bench over the 30 mismatch samples at tt, with a table of code and error per sample |
| `make comparator-tt` (any corner) | the comparator alone at codes 13 to 17: one auto-zero period and one decision |
| `make schematics`, `make layout-png`, `make flow-png` | the typed-out schematics and the layout pictures |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `spice/` | `skaldo_analog`, `skaldo` and `core` (hand-written), the FSM's d_cosim view |
| `rtl/` | the calibration FSM (`skaldo_cal.sv`) and the real-number model (`skaldo_model.sv`) |
| `benches/` | ngspice decks, the Tcl command benches (trim, offset, bias, model, logic, flow) and the logic testbenches; `benches/records/` for the recorded runs |
| `meas/` | measurement procedures in Tcl and each bench's post script |
| `tests/` | known-answer tests; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | the Magic script that draws the core (`make layout`) |
| `flow/` | the OpenROAD flow's configuration, constraints and scripts for `skaldo_cal` |
| `mk/` | make fragments of the blocks (logic, model, calibration, flow, layout, tests) |
| `tools/schematic/` | scripts that type out the regular schematics (divider, DAC, shifter, switches, vinok) |
| `tools/plots/`, `tools/datasheet/` | generators of the datasheet's plots and table of characteristics |
| `tools/calibration/` | the table of code and error per sample of `make calibration-mismatch` |
| `tools/layout_png.py`, `tools/soa_summary.awk` | the layout pictures; the summary of the SOA run |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, model, logic, calibration, flow, compensation, design review, failures, crossings |
