#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)

cores=$(nproc)
cores=$(( cores > 4 ? 4 : cores ))

# yosys-abc hangs when TMPDIR is long
export TMPDIR=/tmp

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$run/results/ihp-sg13g2/sar_controller/base
logs=$run/logs/ihp-sg13g2/sar_controller/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# flow
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects"
if ! (cd "$run" && make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES="$cores" \
      >"$run/flow.log" 2>&1); then
  tail -n 30 "$run/flow.log" >&2
  fail "ORFS failed, see $run/flow.log"
fi
[[ -f $results/6_final.odb && -f $results/6_final.spef ]] || fail "no routed design in $results"

# timing
# Each corner is timed in a session of its own, because with both corners loaded
# the latency of the generated clock cmp_clk mixes them.
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIB="$lib" ODB="$results/6_final.odb" SPEF="$results/6_final.spef" \
    SDC="$root/flow/sar_controller.sdc" FIGURES="$run/timing_$corner.txt" \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" >"$run/timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed, see $run/timing_$corner.log"
done

# figures
python3 - "$run" "$logs/5_2_route.json" <<'PY'
import json, sys

run, route = sys.argv[1], sys.argv[2]

def slack(kind):
    values = []
    for corner in ("slow", "fast"):
        with open(f"{run}/timing_{corner}.txt") as report:
            figures = dict(line.split() for line in report if line.strip())
        value = float(figures[kind])
        # a corner without a constrained path reports about 1e30
        if not abs(value) < 1e6:
            sys.exit(f"flow: no {kind} path at {corner}")
        values.append(value)
    return min(values)

setup, hold = slack("setup"), slack("hold")
with open(route) as metrics:
    violations = int(json.load(metrics)["detailedroute__route__drc_errors"])

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"violations = {violations}")
PY
