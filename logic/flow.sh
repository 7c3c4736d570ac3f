#!/usr/bin/env bash
# Phase accumulator flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
config=$root/logic/flow/config.mk
results=$work/results/ihp-sg13g2/phase_accumulator/base
logs=$work/logs/ihp-sg13g2/phase_accumulator/base

fail() {
  echo "flow: error: $*" >&2
  exit 1
}

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work/home"
cd "$work"

# Set up the tools' environment
# CI runs with HOME empty, and KLayout and OpenROAD keep settings there, so they get one of their own.
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export HOME=$work/home
export TMPDIR=/tmp
case ${TERM:-dumb} in
  dumb) export TERM=xterm ;;
esac

flow() {
  make -f "$flow_home/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Run the stock flow stage by stage
# The flow's own lvs target fails as installed, so the run ends at the final report and GDS.
start=$SECONDS
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  stage_start=$SECONDS
  if ! flow "$stage" > "$work/$stage.log" 2>&1; then
    tail -n 40 "$work/$stage.log" >&2
    fail "stage $stage failed, see $work/$stage.log"
  fi
  echo "flow: $stage took $((SECONDS - stage_start)) s"
done

# Check the flow's final files
for file in 6_final.odb 6_final.spef 6_final.v; do
  [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# Read the violations after detailed routing
echo "flow: route check"
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
EOF
) || fail "no violation count in $logs/5_2_route.json"

# Time the routed design, one corner at a time
# Each session loads one corner's Liberty alone, so no slack mixes the two corners.
declare -A slack
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  key=${corner^^}_LIB_FILES
  liberty=$(flow "print-$key" 2>/dev/null | sed -n "s/^$key: //p") || fail "the flow can't list $key"
  [[ -n $liberty ]] || fail "the flow names no $key"
  if ! TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_RESULTS=$results \
      TIMING_SDC=$root/logic/flow/constraint.sdc \
      openroad -no_init -no_splash -exit "$root/logic/flow/timing.tcl" \
      > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log" >&2
    fail "timing at the $corner corner failed, see $work/timing_$corner.log"
  fi
  for check in setup hold; do
    value=$(sed -n "s/^worst_${check}_slack_ns //p" "$work/timing_$corner.log")
    # Reject a missing figure and the timer's infinity, which stands for no constrained path.
    if ! awk -v x="$value" 'BEGIN { exit !(x ~ /^-?[0-9]+\.[0-9]+$/ && x > -1e3 && x < 1e3) }'; then
      fail "no $check slack at the $corner corner in $work/timing_$corner.log"
    fi
    slack[${check}_$corner]=$value
  done
done

echo "flow: done in $((SECONDS - start)) s"

# Print the figures
echo "route_violations = $violations"
echo "setup_slack_slow_ns = ${slack[setup_slow]}"
echo "hold_slack_slow_ns = ${slack[hold_slow]}"
echo "setup_slack_fast_ns = ${slack[setup_fast]}"
echo "hold_slack_fast_ns = ${slack[hold_fast]}"
