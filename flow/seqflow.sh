#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d /tmp/seqflow.XXXXXX)}
work=$(cd "$work" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "seqflow: no ORFS flow in $FLOW_HOME" >&2; exit 1; }
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "seqflow: $tool is not installed" >&2; exit 1; }
done

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sequencer/base
export SEQUENCER_ROOT=$root
export SEQUENCER_SDC=$root/flow/constraint.sdc
export SLOW_LIB_FILES=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOW
# Two cores, because the analog benches share the machine.
TIMEFORMAT='%R %U %S'
{ time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 OR_SEED=1 >"$work/flow.log" 2>&1; } 2>"$work/time.txt" || {
  tail -n 40 "$work/flow.log" >&2
  echo "seqflow: the flow stopped, see $work/flow.log" >&2
  exit 1
}
read -r wall user system <"$work/time.txt"
echo "flow run time: $wall s wall, $(awk -v user="$user" -v sys_time="$system" 'BEGIN { print user + sys_time }') s CPU"
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || { echo "seqflow: $results/$file is missing" >&2; exit 1; }
done

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
  SEQUENCER_CORNER=$corner RESULTS_DIR=$results \
    openroad -exit -no_init -threads 1 "$root/flow/report.tcl" >"$work/sta_$corner.log" 2>&1 || {
    tail -n 20 "$work/sta_$corner.log" >&2
    echo "seqflow: timing at $corner failed, see $work/sta_$corner.log" >&2
    exit 1
  }
done

# FIGURES
cd "$root"
python3 -m capmeter.seqflow "$work"
