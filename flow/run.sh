#!/usr/bin/env bash
# Mode controller through the stock OpenROAD flow, with its route violations and slack
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=build/flow
results=$work/results/ihp-sg13g2/mode_controller/base
reports=$work/reports/ihp-sg13g2/mode_controller/base
logs=$work/logs/ihp-sg13g2/mode_controller/base

# Every run starts from an empty build, because the flow's make does not see changes of the
# configuration or the constraints.
cd "$root"
rm -rf "$work"
mkdir -p "$work"
started=$(date +%s)

# synthesis to detailed routing and extraction, two threads
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
        NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: $(( $(date +%s) - started )) s from RTL to the extracted block"

# violations after detailed routing, antenna nets included
python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
drc = metrics["detailedroute__route__drc_errors"]
antenna = metrics["detailedroute__antenna__violating__nets"]
print(f"flow: {drc} routing DRC errors, {antenna} antenna nets")
print(f"route_violations = {drc + antenna}")
PY

# slack at the slow and fast corners from the extracted wires
FLOW_SDC="$root/flow/constraint.sdc" RESULTS_DIR="$root/$results" \
    openroad -no_init -no_splash -threads 2 -exit flow/timing.tcl >"$work/timing.log" 2>&1 || {
    tail -n 20 "$work/timing.log" >&2
    echo "flow: timing failed, see $work/timing.log" >&2
    exit 1
}
grep -E '^(slack|flow:)' "$work/timing.log" | sed 's/^slack/slack_ns/'
