#!/usr/bin/env bash
# cal_sar through the stock ORFS flow, then OpenSTA on the routed design at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work="$root/build/flow"
results="$work/results/ihp-sg13g2/cal_sar/base"
reports="$work/sta"
libraries="$flow_home/platforms/ihp-sg13g2/lib"

rm -rf "$work"
mkdir -p "$work" "$reports"

# ORFS keeps its work under WORK_HOME, so nothing is written in FLOW_HOME
export QUOLNA_ROOT="$root"
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow failed, log in $work/flow.log"; exit 1; }

for corner in slow fast; do
    case $corner in
        slow) liberty="$libraries/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    STA_CORNER=$corner STA_LIBERTY="$liberty" STA_RESULTS="$results" STA_REPORTS="$reports" \
    STA_SDC="$root/flow/constraint.sdc" \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$reports/$corner.log" 2>&1 \
        || { cat "$reports/$corner.log"; echo "OpenSTA failed at the $corner corner"; exit 1; }
done

python3 "$root/python/flow_figures.py" "$work"
