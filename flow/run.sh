#!/usr/bin/env bash
# Stock ORFS flow of the sequencer on ihp-sg13g2, then its routing violations and corner slack
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
orfs=(make --no-print-directory -f "$flow_home/Makefile" FLOW_HOME="$flow_home"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}")

# start clean, so that no report of an earlier run can stand in
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/slack_*.txt
cd "$work"

# ORFS leaves scratch files in the current folder
if ! "${orfs[@]}" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi

vars=$("${orfs[@]}" -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
       print-SLOW_LIB_FILES print-FAST_LIB_FILES)
var() { sed -n "s/^$1: *//p" <<< "$vars"; }

# one corner in each openroad run
slack_args=()
for corner in slow fast; do
  libs=$(var "${corner^^}_LIB_FILES")
  [ -n "$libs" ] || { echo "flow: no Liberty for the $corner corner" >&2; exit 1; }
  if ! FLOW_LIBS="$libs" FLOW_RESULTS=$(var RESULTS_DIR) FLOW_SDC="$root/flow/constraint.sdc" \
       FLOW_SLACK="$work/slack_$corner.txt" \
       openroad -no_init -no_splash -threads "${FLOW_CORES:-2}" -exit "$root/flow/slack.tcl" \
       > "sta_$corner.log" 2>&1; then
    tail -n 20 "sta_$corner.log" >&2
    echo "flow: timing at the $corner corner failed, see $work/sta_$corner.log" >&2
    exit 1
  fi
  slack_args+=(--slack "$corner=$work/slack_$corner.txt")
done

python3 "$root/flow/figures.py" --drc "$(var REPORTS_DIR)/5_route_drc.rpt" \
  --route-metrics "$(var LOG_DIR)/5_2_route.json" "${slack_args[@]}"
