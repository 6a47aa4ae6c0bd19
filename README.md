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

RESULTS_TABLE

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
