#!/usr/bin/env bash
# Stock OpenROAD flow on the sequencer, with its violations, slacks and gate-level reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

for tool in make yosys openroad klayout python3 iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

fail() {
  echo "$1" >&2
  [ -f "${2:-}" ] && tail -n 30 "$2" >&2
  exit 1
}

# flow, from a clean start
rm -rf "$work"/{results,logs,reports,objects}
cd "$work"
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=3 \
  > flow.log 2>&1 || fail "flow failed, see $work/flow.log" flow.log

results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

# Violations are the flow's own metrics: DRC errors left after detailed
# routing, nets that still break the antenna rule after its repair, and the
# slew, capacitance and fanout limits broken in the final report. Unrouted
# nets stop the detailed routing step itself, so a finished run has none.
violations=$(python3 - "$logs" <<'EOF'
import json, sys
keys = {
    "5_2_route": ["detailedroute__route__drc_errors",
                  "detailedroute__antenna__violating__nets"],
    "6_report": ["finish__timing__drv__max_slew",
                 "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout"],
}
total = 0
for step, names in keys.items():
    metrics = json.load(open(f"{sys.argv[1]}/{step}.json"))
    for name in names:
        value = metrics[name]
        if not isinstance(value, int) or value < 0:
            sys.exit(f"{step}: {name} = {value!r}")
        total += value
print(total)
EOF
) || fail "flow metrics unreadable"

# one corner at a time
declare -A corner_lib=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A slack
for corner in slow fast; do
  CORNER_LIB=$flow_home/platforms/ihp-sg13g2/lib/${corner_lib[$corner]} \
  FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
  SEQUENCER_SDC=$root/flow/constraint.sdc \
    openroad -no_init -exit -threads 1 "$root/flow/slack.tcl" \
    > "slack_$corner.log" 2>&1 || fail "timing at $corner failed" "slack_$corner.log"
  setup=$(sed -n 's/^setup_slack_ns = //p' "slack_$corner.log")
  hold=$(sed -n 's/^hold_slack_ns = //p' "slack_$corner.log")
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack at $corner" "slack_$corner.log"
  slack[$corner]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { printf "%.4f", (a < b ? a : b) }')
done

# Reset test on the routed netlist. Fillers are already left out of
# 6_final.v, and every other cell has a model in the kit.
cd "$root"
status=0
bash tb/run.sh --netlist "$results/6_final.v" > "$work/gate_reset.log" 2>&1 || status=$?
unknown=$(sed -n 's/^unknown = //p' "$work/gate_reset.log" | tail -n 1)
[ -n "$unknown" ] || fail "reset test printed no count" "$work/gate_reset.log"

echo "violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "gate_unknown = $unknown"
[ "$status" -eq 0 ] || fail "reset test failed on the gate netlist" "$work/gate_reset.log"
