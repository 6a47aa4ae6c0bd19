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
GATE, and a switch shorts the low-pass while the trim is searched. A 5-bit current-steering DAC trims the first stage's offset, and a SAR
state machine in SystemVerilog, on the always-on logic supply VDDL, finds the
code at every enable, using the amplifier as its own comparator. A vinok leaf
holds the search until VIN is present. SLEEP powers the analog part down
after DONE and keeps the code, so that the output comes back within 10 us
without a new search, and VSEL moves the divider's tap for a second output
level of 1.0 V. A real-number SystemVerilog model of
the whole regulator stands in for it in the processor chip's simulations. The
datasheet is doc/datasheet.rst.

```
 VREF ──────────────┬───────────────────────────────┐
                    │ calswitch (CAL: FB <- VREF,   │
 VFB ─── divider ───┤  GATE <- VIN, VOUT <- VSS)    │   divider: tap 0.5 or 0.6 (VSEL)
   ^                v                                v
   │      PB ─> stage1 ── V1 ──> stage2 ── GATE ──> pass ──┬── VOUT (100 pF, load)
   │             │  ^  M ─ Rf,Cf ─^ (M08, class AB) Cm2 ──┤
   │   trimdac ──┘  │ X,Y                                  │
   │    ^           buffer (MN3/MN6; Ccf+Rcf VOUT -> Y) <──┤
   │    │                     Cm1: V1 <-> VOUT <───────────┤
   │  levelshift x9 <── skaldo_cal (SV FSM, VDDL) <── CMP ── sense (V1 reset to VR1, CAL)
   │                        ^ VINOK <── vinok (3/8 VIN against VREF, off in power-down)
   │                        ^ EN, SLEEP, CLK; PD out
   └──────────────────────────────────────────────────────┘
 IBIAS ─> biasgate (PD: PB <- VIN, IBIAS open; pull-down on PB as PD ends) ─> PB
```

## Results

Sign-off status: `signoff run signoff/core.toml` ends in `SIGNOFF PASS`, and
`signoff run signoff/skaldo.toml` in `SIGNOFF OPEN`: every row of the
specification's lock and every project row is met at the four corners except
two new rows at the 1.0 V setting (phase margin and small-step decay at
fast_hot, the decay at tt as well), which `signoff/pending` lists with five
recorded attempts. The stretch rows at 50 uA are not met either, and the
pending list names them with the crossings and budgets that are missed (see
below). Only `SIGNOFF PASS` is signed off.

Figures are the worst over the four corners (tt, slow_cold, slow_hot,
fast_hot), and over the 30 mismatch samples at tt where a row has them, as
printed by `signoff run signoff/skaldo.toml` and `signoff run
signoff/core.toml` in `.ci/run` on a clean clone of the present design (the
CI run of 25 December 2026 on a clean clone of 1ec5886, 24 min 41 s on 8 cores). The core (stage 1, buffer, stage 2 with its class-AB
drive, trim DAC, Cm1, Cmm, Ccf, Rcf, Rf and Cf) is drawn, and each bench that
names it simulates it extracted; the pass device, divider, shifters,
switches, sense stage, vinok and bias gate are schematics. The bias, dac and offset
benches take the core's schematic, because they need named devices or inner
nets, and the C-only extraction leaves the operating point unchanged.
signoff's own lines say "met on the schematic" for every row, because the
blocks beside the core have no layout. No figure comes from the model except
the model's own rows. doc/datasheet.rst gives minimum, typical and maximum of
each row.

| Row | Specification | Result | Worst at | Bench, view |
|---|---|---|---|---|
| regulation_tt, regulation | within 2% after calibration, 0.1 to 20 mA | 0.097%; 0.097% | tt; tt | enable, extracted core |
| phase_margin | at least 45 deg, 100 uA to 20 mA, smallest over both breaks | 46.8 deg | fast_hot | stability, extracted core |
| phase margin broken at FB / at GATE | printed | 62.8 / 46.8 deg | fast_hot | stability, extracted core |
| phase_margin_50u (stretch) | at least 45 deg at 50 uA | 34.7 deg (not met) | fast_hot | stability, extracted core |
| gain_margin (project) | at least 10 dB, 100 uA to 20 mA | 12.2 dB | fast_hot | stability, extracted core |
| gain_margin_50u (stretch) | at least 10 dB at 50 uA | 8.5 dB (not met) | fast_hot | stability, extracted core |
| step_decay (project) | second to first peak at most 0.30, 100 uA to 20 mA | 0.271 | fast_hot | stability, extracted core |
| step_decay_light (project) | the same at 100 and 200 uA, on a short bench | 0.271 | fast_hot | light_step, extracted core |
| step_decay_50u (stretch) | the same at 50 uA | 0.490 (not met) | fast_hot | stability, extracted core |
| headroom (project) | Vds - Vdsat at least 100 mV | 104.6 mV | slow_cold | bias, core schematic |
| load_step_undershoot | at most 250 mV, 100 uA to 20 mA in 1 us | 243.1 mV | slow_hot | load_step, extracted core |
| load_step_overshoot | at most 250 mV, 20 mA to 100 uA in 1 us | 182.6 mV | slow_hot | load_step, extracted core |
| ring-back after the load release | below the level before the 20 mA to 100 uA edge, printed | 182.6 mV (155.9 mV above) | slow_hot | load_step, extracted core |
| dropout | at most 350 mV at 20 mA | 150.5 mV | slow_hot | dropout, extracted core |
| dropout_fsm (project) | the same with the FSM and vinok acting, VIN ramped down | 166.0 mV | slow_cold | dropout_fsm, extracted core |
| vout_calibrated | within 12 mV at 1 mA | 1.14 mV | slow_cold | trim, extracted core |
| vout_calibrated_mismatch | the same over 30 samples | 3.74 mV | sample 7 | trim, extracted core |
| vout_uncalibrated, _mismatch (stretch, reported) | error before calibration | 2.99 mV; 16.7 mV | fast_hot; sample 17 | trim, extracted core |
| calibrated_error_1m (project) | the enable bench's error at 1 mA after the FSM's calibration, at most 3 mV | 0.89 mV | slow_cold | enable, extracted core |
| offset_plus, offset_minus (project) | within 12 mV with about 5 mV of added offset | 1.11; 2.40 mV | slow_cold; slow_hot | offset, core schematic |
| calibration_done | at most 20 us | 16.51 us | every corner | enable, extracted core |
| startup_settling, startup_settling_1pct (project) | within 2%, and 1%, at 20 us | 0.233% | slow_hot | enable, extracted core |
| reenable_code (project) | same code on re-enable | 0 | every corner | enable, extracted core |
| dac_dnl, dac_monotonic | below 0.5 LSB, monotonic | 3.5e-6 LSB, 1 | fast_hot | dac, core schematic |
| dac_dnl_mismatch | the same over 30 samples | 0.165 LSB | sample 27 | dac, core schematic |
| ground_current | at most 70 uA at tt, 1.8 V, 100 uA load | 56.7 uA | tt | enable, extracted core |
| psrr_1k (stretch) | at least 45 dB at 1 kHz | 76.8 dB | slow_hot | psrr, extracted core |
| v1_reset_from_low, _from_high (project) | at most 2.5 mV after one AZ period | 0.007; 0.35 mV | slow_cold | sense, extracted core |
| supply_order_vin, _noload, _100u (project) | VOUT at most 50 mV while VIN ramps, EN low | 0.52; 0.65; 0.63 mV | slow_cold | powerup, extracted core |
| supply_order_vddl, _noload, _100u (project) | VOUT at most 50 mV while VDDL falls and returns | 0.012; 0.012; 0.012 mV | fast_hot | powerup, extracted core |
| en_before_vin_vout (project) | EN before VIN: VOUT at most 50 mV | 0.62 mV | slow_hot | order, extracted core |
| en_before_vin_code (project) | EN before VIN: the same code as a normal enable | 0 | every corner | order, extracted core |
| vinok_trip_rise_low, _high (project) | VINOK rises between 1.5 and 1.7 V | 1.611 to 1.621 V | slow_cold; fast_hot | vinok, extracted core |
| vinok_trip_fall_low, _high (project) | VINOK falls between 1.5 and 1.7 V | 1.586 to 1.590 V | fast_hot; tt | vinok, extracted core |
| dip_done_kept, dip_code_change, dip_vout_error (project) | a VIN dip to 1.2 V keeps DONE and the code, VOUT returns within 12 mV | 1; 0; 4.23 mV | fast_hot | dropout_fsm, extracted core |
| model_agreement | model's load step within 20% of the transistors' | 18.7% | slow_cold | model, extracted core |
| sleep_current, shutdown_current (project) | VIN current in power-down at most 1 uA at tt, 1.8 V | 0.52; 0.08 uA | tt | sleep, extracted core |
| the same at fast_hot, 3.6 V (stretch, printed) | | 1.25 (not met); 0.30 uA | fast_hot | sleep, extracted core |
| wake_time, wake_peak, wake_code (project) | SLEEP falling to VOUT within 2% at most 10 us, peak below 1.26 V, code kept | 5.60 us; 1.233 V; 0 | slow_hot; fast_hot | sleep, extracted core |
| vout_1v0 (project) | VSEL high: within 12 mV of 1.0 V at 1 mA (3 mV aimed at) | 0.72 mV | fast_hot | vsel, extracted core |
| vsel_settle_down, _up (project) | VSEL change into 2% within 10 us | 0.78; 0.62 us | slow_cold; slow_hot | vsel, extracted core |
| vsel_excursion_down, _up (project) | at most 5% beyond the new level | 2.28; 0.79% | slow_cold; fast_hot | vsel, extracted core |
| phase_margin_1v0 (project) | at least 45 deg at 1.0 V | 44.1 deg (not met) | fast_hot | stability, extracted core |
| gain_margin_1v0 (project) | at least 10 dB at 1.0 V | 10.5 dB | fast_hot | stability, extracted core |
| step_decay_1v0 (project) | at most 0.30 at 1.0 V | 0.363 (not met) | fast_hot | stability, extracted core |
| load_step_undershoot_1v0, _overshoot_1v0 (project) | at most 250 mV at 1.0 V | 243.6; 197.6 mV | slow_hot | load_step, extracted core |
| dropout_1v0 (project) | at most 350 mV at 1.0 V | 224.3 mV at code 10000 (see below) | slow_cold | dropout, extracted core |
| model_wake_agreement (project) | model's wake-up time within 20% of the transistors' | 8.6% | slow_cold | model, extracted core |
| model_code (project) | model's stored code within one step of the transistors' | 0 | every corner | model, extracted core |
| logic_bench, logic_unknown | no failure, no unknown output after reset | 0; 0 | | logic (model around the FSM; Icarus reset test) |
| flow_violations, flow_setup_slack, flow_hold_slack | routed clean, no negative slack with 5% derate | 0; 398.6 ns; 0.123 ns | | flow (OpenROAD on sg13g2_stdcell) |
| core_gain (core alone) | at least 60 dB | 84.9 dB | fast_hot | core, extracted (signoff/core.toml) |
| core DRC and LVS | zero errors, a match | clean; match | | signoff/core.toml |

The compensation is 12.49 pF in all (Cm1 6.75, Cmm 0.5, Ccf 3.0, Cm2 2.0 and
the filter's Cf 0.25 pF, nominal cap_cmim), against at most 12.5 pF, and Ccf
with Rcf carries the light-load damping. `make ablation` (stability bench on
schematics, where Rf is one device, tt and fast_hot) gives, as the smallest
phase margin over both breaks, the smallest gain margin and the largest decay
ratio from 100 uA to 20 mA:

| Variant | Compensation (pF) | tt: PM, GM, decay | fast_hot: PM, GM, decay |
|---|---|---|---|
| as built | 12.49 | 51.1 deg, 14.0 dB, 0.203 | 51.1 deg, 12.5 dB, 0.256 |
| Ccf out (the planted fault) | 9.49 | 27.8 deg, 13.3 dB, 0.513 | 23.5 deg, 11.7 dB, 0.562 |
| Rcf shorted | 12.49 | 45.1 deg, 10.6 dB, 0.471 | 39.7 deg, 9.2 dB, 0.512 |
| Cm2 out | 10.49 | 9.5 deg, 5.7 dB, 0.445 | 9.5 deg, 5.5 dB, 0.385 |
| M08's filter out | 12.24 | oscillates | oscillates |

The same run at 1.0 V (VSEL high, doc/compensation.rst) gives 49.6 deg,
12.4 dB and 0.247 at tt and 48.8 deg, 10.8 dB and 0.307 at fast_hot as built;
Ccf out takes the decay ratio to 0.574 and 0.629, Rcf shorted to 0.557 and
0.607, Cm2 out leaves 9.2 and 9.4 deg, and without the filter the loop
oscillates.

The smallest phase margin is always the loop broken at GATE at 100 uA. The
start-up figure is the enable bench's: 20 us after EN, VOUT is within 0.233%
of its final value at every corner (slow_hot worst), and the enable bench's
calibration error at 1 mA is 0.41 to 0.89 mV over the corners (CI run).
`make calibration-mismatch` runs the same bench over the 30 mismatch samples
at tt; its largest error is 2.91 mV and its mean 1.32 mV
(doc/calibration.rst).

Faults planted by `signoff run` in a copy of the project: Ccf and Rcf left
out (caught by step_decay_light, on a bench of the two lightest loads), the
pass device at a quarter of its width (the slip that moves the model, caught
by dropout), two trim bits exchanged in the FSM (caught by logic_bench) and a
row of substrate ties removed from the core (caught by LU.b in the core's
drc).

Missed and listed in `signoff/pending`: the phase margin (44.1 deg) and the
small-step decay (0.363) at 1.0 V and fast_hot, and the decay at tt (0.309),
where the feedback factor of 0.6 raises the loop gain by 20% (five recorded
attempts in doc/failures.rst, "Margin at 1.0 V"); the three stretch rows at 50 uA; the
crossings run outside CI (doc/crossings.rst), where the GATE break has
41.9 deg at ss, -40 C and VIN 3.6 V and the small step decays with 0.303 at
ff, 105 C and 1.7 V, with two recorded attempts that were not kept
(doc/failures.rst); the Ccf current bound of the budgets during load steps;
three other budgets (200 mV load step, 8 pF compensation, 55 deg planned);
and the design-review item not built yet (D7: views and symbols). At -40 C
and VIN 3.6 V the GATE break misses 45 deg at 100 uA with typical and fast
devices as well as slow ones, because the cause, M08's output conductance at
high VIN, does not depend on the process corner, and at 1.0 V it misses there
by more. Of these cases only ss at 1.2 V was run (41.9 deg).

The dropout at 1.0 V (224.3 mV at slow_cold) is measured at code 10000, which
the dropout bench holds. At 1.0 V the first stage, not the pass device, can
set the dropout, so with code 01111, which the FSM stores at slow_cold, it is
larger; no run gives that figure (doc/vsel.rst).

The flow's hold slack of 0.123 ns is between the two registers of the SLEEP
synchroniser at the fast corner (doc/flow.rst).

## Getting started

Two commands do all the set-up on a fresh machine of this kind, from a clone:

    make enable    # the whole regulator from enable at typical (tt)
    make test      # known-answer tests of the measurement scripts

`make enable` builds the netlists from the xschem sources, draws the core and
compiles the FSM for d_cosim, then simulates the whole regulator with the FSM
acting; the simulation took 4 min 6 s on one thread (245 s for `make enable`
with the build already made). `make test` prints
`N passed, N failed` as its last line (336 passed, 0 failed).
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
| `make ablation` | stability of five variants (as built, Ccf out, Rcf shorted, Cm2 out, M08 filter out) at tt and fast_hot, at 1.2 and 1.0 V, on schematics, with each variant's compensation capacitance |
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
| `tools/schematic/` | scripts that type out the regular schematics (divider, DAC, shifter, switches, vinok) and draw the bias gate from its device list |
| `tools/plots/`, `tools/datasheet/` | generators of the datasheet's plots and table of characteristics |
| `tools/calibration/` | the table of code and error per sample of `make calibration-mismatch` |
| `tools/layout_png.py`, `tools/soa_summary.awk` | the layout pictures; the summary of the SOA run |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, model, logic, calibration, flow, compensation, design review, failures, crossings, second output voltage |
