#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
model=rtl/sample_hold_model.sv
mkdir -p "$work"

iverilog -g2012 -o "$work/sequencer_bench.vvp" benches/sequencer_bench.sv rtl/sequencer.sv "$model"
vvp -n "$work/sequencer_bench.vvp" +misses="$root/tests/cases/sequencer_misses.txt" \
  > "$work/sequencer_bench.log"
cat "$work/sequencer_bench.log"

# A run that stopped early prints no counts.
grep -q '^failures = [0-9][0-9]*$' "$work/sequencer_bench.log"
grep -q '^listed_misses = [0-9][0-9]*$' "$work/sequencer_bench.log"
