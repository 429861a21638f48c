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

The figures come from the sign-off runs `make signoff` of 2026-12-25 (`signoff run` on `signoff/hold_core.toml` and `signoff/sample_hold.toml`) at the four corners typical, slow_cold, fast_hot and fast_hot_low (85 C for droop). Every bench of the macro simulates the drawn hold core as extracted (capacitance only) together with the output buffer and bias on the schematic, with junction areas and estimated wire loads; the Source column says which. signoff's own tables label these mixed runs "schematic", while the run's netlist `build/signoff/sample_hold/netlists/hold_core.spice` is the extraction. The logic rows come from the sequencer's own benches in Icarus and from its routed layout, in the same run. doc/datasheet.rst has every row's minimum, typical and maximum, with the figures of the core on the schematic beside the extracted ones.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Wake to within 1 mV after a 100 us hold | at most 10 us | 2.90 us | slow_cold, vin 0.35 V | extracted core, schematic buffer |
| Output minus input after wake, typical | within 1 mV | -0.095 mV | typical, vin 0.35 V | extracted core, schematic buffer |
| Output minus input after wake, corners | within 2 mV | +0.246 mV | fast_hot, vin 0.25 V | extracted core, schematic buffer |
| Refresh from 0 V to within 0.1 mV | at most 2 us | 1.45 us | slow_cold, vin 0.35 V | extracted core, schematic buffer |
| Pedestal | within 0.2 mV | -0.040 mV | typical, vin 0.25 V | extracted core |
| Pedestal of the core alone (hold_core.toml) | within 0.2 mV | -0.040 mV | typical, vin 0.25 V | extracted core |
| Pedestal, mean and 3 sigma over 30 mismatch samples | within 0.5 mV | -0.032 mV | slow_cold, vin 0.25 V | extracted core (the row asks for the schematic, and the sign-off configuration simulates the drawn core only as extracted) |
| Droop at 85 C | at most 5 mV/ms | 1.78 mV/ms | fast_hot, vin 0.25 V | extracted core |
| Active supply current | at most 50 uA | 40.2 uA | typical | extracted core, schematic buffer |
| Sleep supply current | at most 50 nA | 3.04 nA | typical | extracted core, schematic buffer |
| Buffer phase margin, 10 pF | at least 60 deg | 76.5 deg | fast_hot_low | schematic |
| Bias start-up after enable | at most 5 us | 0.37 us | slow_cold | schematic |
| Bias start-up after a 10 us supply ramp | at most 5 us | 0 us (settled before the ramp ends) | every corner | schematic |
| Output minus input at ready, wake held through reset | within 2 mV | -0.146 mV | slow_cold, vin 0.35 V | extracted core, schematic buffer |
| Output overshoot after wake (project row) | at most 2 mV | 0.087 mV | fast_hot_low, vin 0.35 V | extracted core, schematic buffer |
| Model against transistors, settled output after a 100 us hold and wake | within 0.3 mV | -0.0037 mV | fast_hot_low, vin 0.3 V | model against extracted core, schematic buffer |
| Buffer's settled output minus the hold, the model's parameter (project row) | within 0.5 mV | -0.029 mV | slow_cold, vin 0.3 V | extracted core, schematic buffer |
| Sequencer bench around the model | 0 failures | 0 (1198 checks, one listed miss) | | RTL and model in Icarus |
| Reset test | 0 unknown output bits | 0 | | RTL in Icarus |
| Routed sequencer, setup slack at slow and fast, 5% derate | at least 0 | 197.7 ns, 198.9 ns | | routed layout, OpenROAD |
| Routed sequencer, hold slack at slow and fast, 5% derate | at least 0 | 0.738 ns, 0.187 ns | | routed layout, OpenROAD |
| Routed sequencer, routing and DRC violations | 0 | 0 (15 chip density rules printed apart) | | routed layout, OpenROAD and KLayout |

The sequencer bench's listed miss is the clock-stop case without the rst_n pulse that the PMU must give after restarting clk: the hold then still counts as fresh. It is kept in the bench and named in tests/cases/sequencer_misses.txt. The routed sequencer has 203 standard cells after the clock tree on a 9,954 um2 core, timed on the kit's one RC corner at the slow and fast Liberty corners. Its violations are those of the router, its antenna check and the kit's DRC deck (sg13g2_minimal) on the finished layout. That deck (`signoff sim signoff/sample_hold.toml sequencer_flow` of 2026-12-25) also reports 15 density and fill-coverage violations, one for each density rule, since a block without fill meets none of them. They are rules of the whole chip after fill, so they are printed apart (density_violations) and not counted. The flow's own LVS step (`make lvs`) fails as installed on this machine and is not run.

The drawn core, `signoff run signoff/hold_core.toml`: zero DRC errors, an LVS match (52 devices, 5 ports) and SIGNOFF PASS. Its area is 19,388 um2 (133.4 um x 145.3 um). The extracted capacitance from the hold node to the clock lines (`make coupling`) is 0.012 fF to ck, 0.038 fF to ckb, 0.010 fF to clamp_n, and none extracted to sample or to the driver's inner nodes, 0.059 fF in all against the 1.7 fF that would move the hold by the whole pedestal limit.

Stretch and reported figures, same runs: pedestal within 0.05 mV is met (-0.040 mV), droop of 1 mV/ms is missed (1.78 mV/ms at fast_hot, vin 0.25 V), buffer offset sigma before trim is 3.68 mV (30 samples, typical, schematic), the output minus input after wake has a sigma of 5.24 mV over 30 mismatch samples at typical, vin 0.3 V, from -13.7 to +9.9 mV (`make wake-mismatch` of 2026-12-25, extracted core), so the untrimmed output accuracy is set by the buffer's offset, and the kT/C noise is 17 to 24 uV rms (an estimate from .noise, not a transient noise run). The buffer's start phase after enable lasts 0.60 to 1.61 us, and holds vout low, at 43 to 93 mV (model bench, vin 0.3 V), since M6 is already biased against MS2. The hold steps by -0.47 to -0.67 mV when the macro goes to sleep and by +0.43 to +0.70 mV at wake (the input pair's charge), so in sleep the hold node is not the reference. Open items are listed in `signoff/pending`.

## Running

The main job, the wake bench at the typical corner (builds the netlists and the sequencer first):

    make bench BENCH=wake CORNER=typical

The tests (the sequencer's bench around the model and its reset test in Icarus, and short tests of the scripts that measure or read reports):

    make test

The whole sign-off, as CI runs it, is `make signoff` (or `.ci/run`, which installs what it needs first). Runs recorded outside CI are `make review` (hold leakage split and buffer headroom), `make tolerance`, `make crossings` (use `make -j4`) and `make wake-mismatch`. `make flow` runs the sequencer's flow alone. `make curves` (use `make -j3`; it installs matplotlib in a virtual environment under build/) regenerates the datasheet's curves in doc/curves/, and `make tables` runs the benches again with the core on the schematic and writes the datasheet's corner tables, doc/datasheet_tables.rst, from them and the last `make signoff`.

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45 with d_cosim, Icarus Verilog, xschem, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, a Python with the klayout module in `$PYTHON_EXE`, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with a verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its figure and reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: hold_switch, phase_driver, hold_capacitor, buffer_amplifier, beta_bias |
| layout/ | the KLayout script that draws hold_core, the hold coupling report and the layout pictures |
| spice/ | hand-written levels: hold_core, output_buffer, sample_hold |
| rtl/ | the sequencer and the macro's real-number model |
| benches/ | ngspice testbenches, the sequencer's d_cosim harness, the model bench, and the sequencer's bench and reset test |
| flow/ | the sequencer's flow script, its OpenROAD settings and constraints |
| signoff/ | sign-off configuration, the locked limits, and the pending list |
| doc/ | datasheet and its generated corner tables, design review, design notes, pictures of the drawn core (`make layout-png`), the curves and their generator in doc/curves/ (`make curves`) |
| tests/ | the script tests, and in tests/cases/ their inputs, the sequencer bench's known misses and the planted-fault patches |
