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

All figures come from the schematic (transistor level, with junction areas and estimated wire loads), in the sign-off run `make signoff` of 2026-12-25, at the four corners typical, slow_cold, fast_hot and fast_hot_low (85 C for droop). Nothing is extracted yet, and no real-number model exists yet.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Wake to within 1 mV after a 100 us hold | at most 10 us | 1.57 us | slow_cold, vin 0.35 V | schematic |
| Output minus input after wake, typical | within 1 mV | -0.045 mV | typical, vin 0.35 V | schematic |
| Output minus input after wake, corners | within 2 mV | +0.457 mV | fast_hot, vin 0.25 V | schematic |
| Refresh from 0 V to within 0.1 mV | at most 2 us | 1.44 us | slow_cold, vin 0.35 V | schematic |
| Pedestal | within 0.2 mV | -0.042 mV | slow_cold, vin 0.25 V | schematic (row asks for extracted) |
| Pedestal, mean and 3 sigma over 30 mismatch samples | within 0.5 mV | -0.048 mV | slow_cold, vin 0.25 V | schematic |
| Droop at 85 C | at most 5 mV/ms | 1.87 mV/ms | fast_hot, vin 0.25 V | schematic (row asks for extracted) |
| Active supply current | at most 50 uA | 28.8 uA | typical | schematic |
| Sleep supply current | at most 50 nA | 2.98 nA | typical | schematic |
| Buffer phase margin, 10 pF | at least 60 deg | 67.2 deg | fast_hot_low | schematic |
| Bias start-up after enable | at most 5 us | 0.092 us | slow_cold | schematic |
| Bias start-up after a 10 us supply ramp | at most 5 us | 0 us (settled before the ramp ends) | every corner | schematic |
| Output minus input at ready, wake held through reset | within 2 mV | +0.228 mV | fast_hot_low, vin 0.25 V | schematic |
| Model against transistors | within 0.3 mV | not built | | model |
| Sequencer bench, reset test, routed slack | 0 failures, 0 unknowns, no negative slack | not built | | |

Stretch and reported figures, same run: pedestal within 0.05 mV is met (-0.042 mV), droop of 1 mV/ms is missed (1.87 mV/ms at fast_hot, vin 0.25 V), buffer offset sigma before trim is 3.68 mV (30 samples, typical), and the kT/C noise is 17 to 24 uV rms (an estimate from .noise, not a transient noise run). Open items are listed in `signoff/pending`.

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
| xschem/ | leaf cells: hold_switch, phase_driver, hold_capacitor, buffer_amplifier, beta_bias (three of them typed out by the Python script of the same name beside them) |
| spice/ | hand-written levels: hold_core, output_buffer, sample_hold |
| rtl/ | the sequencer |
| benches/ | ngspice testbenches and the sequencer's d_cosim harness |
| signoff/ | sign-off configuration, the locked limits, and the pending list |
| doc/ | datasheet, design review, design notes |
| tests/ | the sequencer test and its known misses |
