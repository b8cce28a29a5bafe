#!/bin/sh
# noniq_ctrl through the stock sky130hd flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export NONIQ_ROOT="$root"
export NONIQ_SDC="$root/flow/constraint.sdc"
export RESULTS_DIR="$work/results/sky130hd/noniq_ctrl/base"
reports="$work/reports/sky130hd/noniq_ctrl/base"
logs="$work/logs/sky130hd/noniq_ctrl/base"

fail() {
  echo "flow: $1" >&2
  exit 1
}

# Start from an empty work folder, so that every figure comes from this run
rm -rf "$work"
mkdir -p "$work"
echo "flow: synthesis to routing at the slow and fast corners, log in build/flow/flow.log"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log"; fail "the flow stopped with an error"; }
echo "flow: routed in $(( $(date +%s) - start )) s"

# Time the routed design at each corner and take power from the typical Liberty
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
  name=${corner%%:*}
  echo "flow: timing and power at $name (${corner#*:})"
  NONIQ_LIB="$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib" \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/report.tcl" > "$reports/noniq_$name.rpt" 2>&1 \
    || { tail -20 "$reports/noniq_$name.rpt"; fail "the report at $name stopped with an error"; }
done

# Read one number from a report line, failing when it is missing or not a number
field() {
  value=$(awk -v key="$2" -v column="$3" '$1 == key { print $column; exit }' "$1" 2>/dev/null || true)
  printf '%s\n' "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' \
    || fail "no number for $2 in $1"
  printf '%s\n' "$value"
}

# Count routing and antenna violations
route_json="$logs/5_2_route.json"
[ -s "$route_json" ] || fail "missing $route_json"
route_violations=$(python3 - "$route_json" <<'PY'
import json
import sys

metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
print(sum(int(metrics[key]) for key in keys))
PY
) || fail "no violation counts in $route_json"
[ -s "$reports/5_route_drc.rpt" ] && fail "5_route_drc.rpt lists violations"

slow_setup=$(field "$reports/noniq_slow.rpt" setup_slack_ns 2)
slow_hold=$(field "$reports/noniq_slow.rpt" hold_slack_ns 2)
fast_setup=$(field "$reports/noniq_fast.rpt" setup_slack_ns 2)
fast_hold=$(field "$reports/noniq_fast.rpt" hold_slack_ns 2)
leakage_w=$(field "$reports/noniq_typical.rpt" Total 4)

echo "flow: setup and hold slack $slow_setup and $slow_hold ns slow, $fast_setup and $fast_hold ns fast"
echo "route_violations = $route_violations"
awk -v setup="$slow_setup" -v hold="$slow_hold" 'BEGIN { printf "slack_slow_ns = %.4f\n", (setup < hold) ? setup : hold }'
awk -v setup="$fast_setup" -v hold="$fast_hold" 'BEGIN { printf "slack_fast_ns = %.4f\n", (setup < hold) ? setup : hold }'
awk -v watts="$leakage_w" 'BEGIN { printf "leakage_nw = %.3f\n", watts * 1e9 }'
