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

# One OpenSTA script at one corner, printing the lines that match its pattern
measure() {
    local script=$1 corner=$2 pattern=$3
    SHEARCAP_RESULTS=$results SHEARCAP_ROOT=$root SHEARCAP_CORNER=$corner \
        sta -no_init -exit "$root/flow/$script.tcl" > "${script}_$corner.log" 2>&1 || {
        tail -30 "${script}_$corner.log" >&2
        exit 1
    }
    grep -E "$pattern" "${script}_$corner.log"
}

for corner in slow fast; do
    measure slack "$corner" '^(setup|hold|slack)_[a-z]+_ns = '
done
for corner in slow typical fast; do
    measure power "$corner" '^logic_power_[a-z]+_uw = '
done
measure leakage ff_100C '^leakage_na = '

# Routing violations after the detailed router's last iteration
count=$(grep -E 'Number of violations = [0-9]+' "logs/sky130hd/sar_logic/base/5_2_route.log" | tail -1 | grep -oE '[0-9]+\.?$' | tr -d . || true)
if [ -z "$count" ]; then
    echo "error: the route log gives no violation count" >&2
    exit 1
fi
echo "violations = $count"
