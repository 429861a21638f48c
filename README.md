# Craholt

Craholt is a reference sample-and-hold macro for a power-management chip on IHP SG13G2. It samples a 0.25 to 0.35 V reference onto a 10 pF on-chip MIM capacitor and turns its bias and output buffer off between refreshes. On a wake request it returns the held voltage to a 10 pF load within 1 mV in 10 us. A nine-bit trim word, written once by the PMU, corrects the output buffer's offset. Its switch is a same-type cancellation switch: two equal NMOS devices in the main path, an equal auxiliary pair in antiphase that absorbs their channel charge, and a T-connected pseudo-resistor that keeps the auxiliary path's off resistance far above the main one's.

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
   output_buffer = buffer_amplifier + trim_path (level_shifter x 9 + trim_dac), trim[8:0] from the PMU
   sample_hold = hold_core + output_buffer + beta_bias
```

## Results

The figures below come from a clean-clone run of `.ci/run` of 2026-12-26 on this design, read from its run folders, at the four corners typical, slow_cold, fast_hot and fast_hot_low (85 C for droop). In that run the model bench at fast_hot and fast_hot_low and the loop bench at slow_cold gave no value, because their operating points had lost the empty hold and missed the start timer's new supply copy. Both benches are mended, and their rows come from `signoff sim` of each at every corner after the change. Every bench of the macro simulates the drawn hold core as extracted (capacitance only) together with the buffer, trim path and bias on the schematic, with junction areas and estimated wire loads; signoff's own tables label these mixed runs "schematic". The trim rows are from the trim bench on the schematic; every trim run of the CI run solved.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Wake to within 1 mV after a 100 us hold | at most 10 us | 4.18 us | slow_cold, vin 0.35 V | extracted core, schematic buffer |
| Refresh from 0 V to within 0.1 mV | at most 2 us | 1.43 us | slow_cold, vin 0.35 V | extracted core, schematic buffer |
| Pedestal | within 0.2 mV | -0.040 mV | typical, vin 0.25 V | extracted core |
| Droop at 85 C | at most 5 mV/ms | 1.79 mV/ms | fast_hot, vin 0.25 V | extracted core |
| Active supply current, typical | at most 50 uA | 31.8 uA | typical | extracted core, schematic buffer |
| Active supply current, every corner (project row) | at most 50 uA | 44.7 uA (trim code 256) | fast_hot | extracted core, schematic buffer |
| Sleep supply current, typical | at most 50 nA | 1.35 nA | typical | extracted core, schematic buffer |
| Sleep supply current, every corner, every trim bit high (project row) | at most 50 nA | 42.4 nA | fast_hot | extracted core, schematic buffer |
| Buffer phase margin, 10 pF | at least 60 deg | 72.1 deg (`signoff sim` of the loop bench) | fast_hot | schematic |
| Buffer GBW at slow_cold (the plan's budget) | at least 1 MHz | 1.29 MHz (`signoff sim` of the loop bench) | slow_cold | schematic |
| Buffer headroom, every saturated device (project row) | at least 50 mV | 58.0 mV | fast_hot | schematic |
| Bias start-up after enable | at most 5 us | 0.35 us | fast_hot_low | schematic |
| Bias settled after 10 us, 1 ms and 10 ms supply ramps (project row) | settled | settled | every corner | schematic |
| Start timer lets go after the bias is half up (project row) | at least 0 V | 0.100 V | slow_cold, 10 ms ramp | schematic |
| Output minus input at ready, wake held through reset | within 2 mV | -0.287 mV | fast_hot, vin 0.35 V | extracted core, schematic buffer |
| Output overshoot after wake, also at trim codes 0 and 511 (project rows) | at most 2 mV | 0.003 mV | fast_hot, vin 0.25 V | extracted core, schematic buffer |
| Model against transistors, trim code 352 | within 0.3 mV | -0.196 mV | slow_cold | model against extracted core, schematic buffer (`signoff sim` of the model bench) |
| Buffer's settled output minus the hold (project row) | within 0.5 mV | -0.225 mV (`signoff sim` of the model bench) | fast_hot | extracted core, schematic buffer |
| Trimmed offset at the trim point, 27 C, 1.2 V (project row) | within 0.1 mV | -0.041 mV | slow_cold process | schematic, the CI run's 30 samples a corner |
| Trimmed offset at the corner, mean and 3 sigma (project row) | within 1 mV | -0.61 mV | fast_hot, vin 0.25 V | schematic; as the row above |
| Sequencer bench, reset test, routed sequencer | as before | 0 failures, 0 unknowns | | RTL in Icarus |

The sequencer bench's listed miss is the clock-stop case without the rst_n pulse that the PMU must give after restarting clk: the hold then still counts as fresh. It is kept in the bench and named in tests/cases/sequencer_misses.txt. The routed sequencer was not changed; its figures are those of doc/datasheet.rst.

The output accuracy is set by the trim. Untrimmed, the buffer's offset has a sigma of 2.84 mV over 300 samples at typical (offset bench, schematic). The trim word moves the output by about 0.08 mV a code over about +-20 mV. The trim DAC divides a reference made of a Vgs and a PTAT drop, so a part trimmed at 27 C and 1.2 V stays within 0.042 mV there and within -0.61 to +0.47 mV at fast_hot, the corner where the earlier divider on vdda did worst. In that CI run it gives -0.10 to +0.10 mV at typical, -0.47 to +0.32 mV at slow_cold and -0.35 to +0.40 mV at fast_hot_low. Open items are listed in `signoff/pending`, with their figures.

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
| xschem/ | leaf cells: hold_switch, phase_driver, hold_capacitor, buffer_amplifier, beta_bias, trim_dac, level_shifter |
| layout/ | the KLayout script that draws hold_core, the hold coupling report and the layout pictures |
| spice/ | hand-written levels: hold_core, trim_path, output_buffer, sample_hold |
| rtl/ | the sequencer and the macro's real-number model |
| benches/ | ngspice testbenches, the sequencer's d_cosim harness, the model bench, and the sequencer's bench and reset test |
| flow/ | the sequencer's flow script, its OpenROAD settings and constraints |
| signoff/ | sign-off configuration, the locked limits, and the pending list |
| doc/ | datasheet and its generated corner tables, design review, design notes, pictures of the drawn core (`make layout-png`), the curves and their generator in doc/curves/ (`make curves`) |
| tests/ | the script tests, and in tests/cases/ their inputs, the sequencer bench's known misses and the planted-fault patches |
