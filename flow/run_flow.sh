#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh    sar_logic through the stock flow, then sign-off timing
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
rm -rf "$work"
mkdir -p "$work"
cd "$work"

export SHEARCAP_ROOT=$root
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1 || {
    tail -30 flow.log >&2
    exit 1
}

results=results/sky130hd/sar_logic/base
for corner in slow fast; do
    SHEARCAP_RESULTS=$results SHEARCAP_ROOT=$root SHEARCAP_CORNER=$corner \
        sta -no_init -exit "$root/flow/slack.tcl" > "slack_$corner.log" 2>&1 || {
        tail -30 "slack_$corner.log" >&2
        exit 1
    }
    grep -E '^(setup|hold|slack)_[a-z]+_ns = ' "slack_$corner.log"
done

for corner in slow typical fast; do
    SHEARCAP_RESULTS=$results SHEARCAP_ROOT=$root SHEARCAP_CORNER=$corner \
        sta -no_init -exit "$root/flow/power.tcl" > "power_$corner.log" 2>&1 || {
        tail -30 "power_$corner.log" >&2
        exit 1
    }
    grep -E '^logic_power_[a-z]+_uw = ' "power_$corner.log"
done

SHEARCAP_RESULTS=$results SHEARCAP_ROOT=$root sta -no_init -exit "$root/flow/leakage.tcl" > leakage.log 2>&1 || {
    tail -30 leakage.log >&2
    exit 1
}
grep -E '^leakage_na = ' leakage.log

# Routing violations after the detailed router's last iteration
count=$(grep -E 'Number of violations = [0-9]+' "logs/sky130hd/sar_logic/base/5_2_route.log" | tail -1 | grep -oE '[0-9]+\.?$' | tr -d . || true)
if [ -z "$count" ]; then
    echo "error: the route log gives no violation count" >&2
    exit 1
fi
echo "violations = $count"
