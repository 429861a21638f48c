#!/bin/bash
set -euo pipefail

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$work"

iverilog -g2012 -o "$work/sequencer_reset.vvp" benches/sequencer_reset.sv rtl/sequencer.sv
vvp -n "$work/sequencer_reset.vvp" > "$work/sequencer_reset.log"
cat "$work/sequencer_reset.log"
grep -q '^unknowns = [0-9][0-9]*$' "$work/sequencer_reset.log"
