# skaldo

skaldo is a capacitor-less, self-calibrating 1.2 V low-dropout regulator on
IHP SG13G2 for one processor core domain. It supplies 100 uA to 20 mA into the
domain's 100 pF of on-chip capacitance, from VIN of 1.7 to 3.6 V and -40 to
105 C, with every analog device an sg13_hv MOS. It follows the three-stage
structure of "A Low-Dropout Regulator for SoC With Q-Reduction" (Lau, Mok and
Leung, section II): a pMOS-input first stage with a common-gate current buffer
and Ccf in its load, a non-inverting push-pull second stage that also forms the
feed-forward path, and a common-source pMOS pass device. A 5-bit
current-steering DAC trims the first stage's offset, and a SAR state machine
in SystemVerilog finds the code at every enable, using the amplifier as its own
comparator.

```
 VREF ──────────────┬───────────────────────────────┐
                    │ calswitch (CAL: FB <- VREF,   │
 VFB ─── divider ───┤  GATE <- VIN, VOUT <- VSS)    │
   ^                v                                v
   │   IBIAS ─> stage1 ── V1 ──> stage2 ── GATE ──> pass ──┬── VOUT (100 pF, load)
   │             │  ^  M ────────^ (feed-forward)   Cm2 ──┤
   │   trimdac ──┘  │ X,Y                                  │
   │    ^           buffer (MN3/MN6, Ccf to VOUT) <────────┤
   │    │                     Cm1: V1 <-> VOUT <───────────┤
   │  levelshift x7 <── skaldo_cal (SV FSM, VDDL) <── CMP ── sense (V1 reset to VR1, CAL)
   └──────────────────────────────────────────────────────┘
```

## Results

Figures are the worst over the four corners (tt, slow_cold, slow_hot,
fast_hot) from `signoff run signoff/skaldo.toml` on the schematics with
estimated wire loads, as CI runs it. The core is not drawn yet, so no figure
comes from an extracted layout, and none comes from the model.

| Row | Specification | Result | Worst at |
|---|---|---|---|
| regulation_tt | within 2% after calibration, 0.1 to 20 mA | 0.100% | tt |
| regulation | within 2% at every corner | 0.101% | slow_cold |
| phase_margin | at least 45 deg, 100 uA to 20 mA | 86.7 deg | fast_hot |
| phase_margin_50u (stretch) | at least 45 deg at 50 uA | 83.9 deg | fast_hot |
| dropout | at most 350 mV at 20 mA | 150.6 mV | slow_hot |
| load_step_undershoot | at most 250 mV, 100 uA to 20 mA in 1 us | 180.9 mV | slow_hot |
| load_step_overshoot | at most 250 mV, 20 mA to 100 uA in 1 us | 128.8 mV | slow_hot |
| vout_calibrated | within 12 mV at 1 mA | 1.21 mV | slow_cold |
| vout_calibrated_mismatch | within 12 mV, 30 samples at tt | 3.80 mV | sample 8 |
| error before calibration (reported) | no limit | 2.64 mV (9.29 mV over the samples) | slow_hot |
| calibration_done | at most 20 us | 14.51 us | every corner |
| startup_settling | within 2% at 20 us | 0.0004% | slow_hot |
| dac_dnl, dac_monotonic | below 0.5 LSB, monotonic | 1.2e-5 LSB, 1 | fast_hot |
| dac_dnl_mismatch | below 0.5 LSB, 30 samples at tt | 0.116 LSB | sample 19 |
| ground_current | at most 70 uA at tt, 1.8 V, 100 uA load | 43.2 uA | tt |
| psrr_1k (stretch) | at least 45 dB at 1 kHz, 10 mA | 84.0 dB | fast_hot |
| model_agreement | model within 20% of the transistors | not built yet | |
| logic_bench, logic_unknown | no failure, no unknown output | not built yet | |
| flow_violations, flow slack | routed clean, no negative slack | not built yet | |

The calibration stores code 15 at every corner, the same code as the DC trim
search, and stores it again after a re-enable with VOUT still up. With about
+5 and -5 mV of input offset made in a copy of stage 1, the code moves by +3
and -2 or -3 steps and VOUT stays within 1.9 mV (offset bench). Rows that the
design review added are listed in `signoff/skaldo.toml` and met at every
corner. What is not built yet stands in `signoff/pending`.

## Getting started

Two commands do all the set-up on a fresh machine of this kind, from a clone:

    make enable    # the whole regulator from enable at typical (tt)
    make test      # known-answer tests of the measurement scripts

`make enable` builds the netlists from the xschem sources and the FSM for
d_cosim, then simulates the whole regulator with the FSM acting. `make test`
prints `N passed, N failed` as its last line. CI (`.ci/run`) builds everything,
runs `make test` and then `signoff run` on each configuration in `signoff/`.

The project needs these tools on PATH: ngspice 45 with d_cosim and the Icarus
shim, xschem, Icarus Verilog, tclsh 8.6, GNU make and `signoff`, the sign-off
tool. The IHP SG13G2 kit must be under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that all that
failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `spice/` | `skaldo_analog` and `skaldo` (hand-written), the FSM's d_cosim view |
| `rtl/` | the calibration FSM |
| `benches/` | ngspice decks and the Tcl command benches (trim, offset) |
| `meas/` | measurement procedures in Tcl and each bench's post script |
| `tests/` | known-answer tests; inputs written here are in `tests/cases/` |
| `tools/schematic/` | scripts that type out the regular schematics (divider, DAC, shifter, switches) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, failures, crossings |
