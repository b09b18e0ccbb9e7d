#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$out/orfs
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# stock flow, from scratch so that no stale result is read
rm -rf "$work"
mkdir -p "$work"
"${orfs[@]}" >"$out/flow.log" 2>&1 || {
  tail -n 20 "$out/flow.log" >&2
  fail "the flow stopped, see $out/flow.log"
}

# ring_clk flops fed by clk-domain logic in the synthesized netlist
netlist=$work/results/sky130hd/surtick/base/1_2_yosys.v
[[ -s $netlist ]] || fail "no synthesized netlist in $netlist"
crossings=$(python3 -m surtick.crossings count "$netlist" 2>"$out/crossings.log") || {
  cat "$out/crossings.log" >&2
  fail "the crossing count stopped"
}
[[ $crossings =~ ^unsafe_crossings\ =\ [0-9]+$ ]] || fail "crossing count printed '$crossings'"

# routing
metrics=$work/logs/sky130hd/surtick/base/5_2_route.json
[[ -s $metrics ]] || fail "no routing metrics in $metrics"
violations=$(jq -e '."detailedroute__route__drc_errors"' "$metrics") || fail "no violation count in $metrics"
[[ $violations =~ ^[0-9]+$ ]] || fail "violation count '$violations' is not a number"
figures="route_violations = $violations"$'\n'"$crossings"

# slack with 5% derate, and current at the typical library with the ring
# stopped and clk at 8 MHz (flow/report.tcl)
FLOW_REPORT_DIR=$out "${orfs[@]}" run RUN_SCRIPT="$PWD/flow/report.tcl" >"$out/report.log" 2>&1 || {
  tail -n 20 "$out/report.log" >&2
  fail "the timing and power report stopped, see $out/report.log"
}
for name in slack_slow_ns slack_fast_ns current_ua; do
  line=$(grep -m1 -E "^$name = -?[0-9]+\.[0-9]+$" "$out/report.log") || fail "no $name in $out/report.log"
  figures+=$'\n'$line
done

echo "$figures"
