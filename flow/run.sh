#!/bin/sh
# erdkeep BIST: the stock OpenROAD flow (flow/config.mk) from rtl/ to a routed layout, then the slack
# judge (flow/judge.tcl) at the slow and the fast Liberty view, one view a session.
# Usage, from anywhere: flow/run.sh [WORK_DIR]
#   WORK_DIR defaults to $SIGNOFF_DIR (under signoff) or build/flow; it is emptied first.
# Prints period_ns, the four slacks (ns), route_violations, and the cell count and core area;
# exits non-zero when a step fails or a figure can't be read.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts' flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
cores=${NUM_CORES:-2}

[ -f "$root/rtl/erdkeep_bist.sv" ] || { echo "bist_flow: rtl/erdkeep_bist.sv is missing" >&2; exit 1; }

mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work" in "$root"|"$root"/flow*|"$root"/rtl*) echo "bist_flow: refusing to work in the sources ($work)" >&2; exit 1;; esac
rm -rf "$work/flow"
mkdir -p "$work/flow"
cd "$work/flow"

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" ERDKEEP_ROOT="$root" \
       WORK_HOME="$work/flow" NUM_CORES="$cores" finish > flow.log 2>&1; then
  echo "bist_flow: the flow failed; the end of $work/flow/flow.log:" >&2
  tail -n 30 flow.log >&2
  exit 1
fi
echo "flow_time: $(( $(date +%s) - start )) s on $cores cores (log $work/flow/flow.log)"

res="$work/flow/results/sky130hd/erdkeep_bist/base"
rep="$work/flow/reports/sky130hd/erdkeep_bist/base"
logs="$work/flow/logs/sky130hd/erdkeep_bist/base"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
# the same views as CORNERS in flow/config.mk
slow_lib="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
fast_lib="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"

for corner in slow fast; do
  eval "l=\$${corner}_lib"
  if ! JUDGE_CORNER=$corner JUDGE_LIB="$l" JUDGE_ODB="$res/6_final.odb" JUDGE_SPEF="$res/6_final.spef" \
       JUDGE_SDC="$root/flow/erdkeep_bist.sdc" \
       openroad -no_splash -no_init -exit "$root/flow/judge.tcl" > "judge_$corner.log" 2>&1; then
    echo "bist_flow: the judge failed at the $corner view; the end of $work/flow/judge_$corner.log:" >&2
    tail -n 20 "judge_$corner.log" >&2
    exit 1
  fi
done

python3 "$root/flow/figures.py" --judge "judge_slow.log" "judge_fast.log" \
  --drc "$rep/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
