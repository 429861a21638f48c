# Craholt

Craholt is a reference sample-and-hold macro for a power-management chip on IHP SG13G2. It samples a 0.25 to 0.35 V reference onto a 10 pF on-chip MIM capacitor and turns its bias and output buffer off between refreshes. On a wake request it returns the held voltage to a 10 pF load within 1 mV in 10 us. Its switch is a same-type cancellation switch: two equal NMOS devices in the main path, an equal auxiliary pair in antiphase that absorbs their channel charge, and a T-connected pseudo-resistor that keeps the auxiliary path's off resistance far above the main one's.

```
            vddd                              vdda
 clk   ──► ┌───────────┐ sample ┌──────────────┐ ck, ckb  ┌─────────────┐ hold ┌───────────────┐
 wake  ──► │ sequencer │───────►│ phase_driver │ clamp_n  │ hold_switch │──┬──►│ output_buffer │──► vout
 rst_n ──► │   (SV)    │        └──────────────┘─────────►│  M1 ─ M1S   │  │   └───────▲───────┘   10 pF
           │           │ enable                  vin ────►│  M2 ─T─ M2S │ ┌┴─────────────┐  │ nbias
           └───────────┘──────────────┐                   └─────────────┘ │hold_capacitor│ ┌┴──────────┐
      ready, reference_request ◄──    └──────────── enable ──────────────►│ 16 x cmim    │ │ beta_bias │
                                                                          └──────────────┘ └───────────┘
   hold_core = phase_driver + hold_switch + hold_capacitor
   sample_hold = hold_core + output_buffer + beta_bias
```

## Results

RESULTS_TABLE

## Running

The main job, the wake bench at the typical corner (builds the netlists and the sequencer first):

    make bench BENCH=wake CORNER=typical

The tests (schematic generators and the sequencer's own test in Icarus):

    make test

The whole sign-off, as CI runs it, is `make signoff` (or `.ci/run`, which installs what it needs first).

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45 with d_cosim, Icarus Verilog, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with a verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its figure and reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: hold_switch, phase_driver, hold_capacitor, buffer_amplifier, beta_bias (two typed out by the script beside them) |
| spice/ | hand-written levels: hold_core, output_buffer, sample_hold |
| rtl/ | the sequencer |
| benches/ | ngspice testbenches and the sequencer's d_cosim harness |
| signoff/ | sign-off configuration, the locked limits, and the pending list |
| doc/ | datasheet, design review, design notes |
| tests/ | the sequencer test and its known misses |
