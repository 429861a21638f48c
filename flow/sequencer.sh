#!/bin/bash
set -euo pipefail

root=$(pwd)
mkdir -p "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
work=$(cd "$SIGNOFF_DIR" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/flow/results/ihp-sg13g2/sequencer/base
reports=$work/flow/reports/ihp-sg13g2/sequencer/base
logs=$work/flow/logs/ihp-sg13g2/sequencer/base

export SEQUENCER_ROOT=$root
export SEQUENCER_SDC=$root/flow/sequencer.sdc
export SEQUENCER_RESULTS=$results
export SEQUENCER_WORK=$work
export SEQUENCER_RCX_RULES=$platform/rcx_patterns.rules

# FLOW
# Through routing, then the finished layout and the kit's DRC deck on it. The flow's make lvs
# fails as installed on this machine, so it is not run.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/flow" \
  NUM_CORES=2 route > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; exit 1; }
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/flow" \
  NUM_CORES=2 drc > "$work/drc.log" 2>&1 || { tail -40 "$work/drc.log" >&2; exit 1; }

# TIMING
# One corner a session, with 5% derates.
for corner in slow fast; do
  case $corner in
    slow) export SEQUENCER_LIBERTY=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) export SEQUENCER_LIBERTY=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SEQUENCER_CORNER=$corner openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" \
    > "$work/timing_$corner.log" 2>&1 || { tail -40 "$work/timing_$corner.log" >&2; exit 1; }
done

# FIGURES
cd "$root"
python3 flow/sequencer_report.py "$work/timing_slow.log" "$work/timing_fast.log" \
  "$reports/5_route_drc.rpt" "$logs/5_2_route.json" "$reports/6_drc.lyrdb"
