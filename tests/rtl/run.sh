#!/usr/bin/env bash
# cal_sar testbench under Icarus, at the default and one other parameter set
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/tests/rtl"
mkdir -p "$build"

passed=0
failed=0
status=0

run() {
    local name=$1
    shift
    local log="$build/$name.log"

    if ! iverilog -g2012 -Wall -o "$build/$name.vvp" -s cal_sar_tb "$@" \
        "$root/rtl/cal_sar.sv" "$root/tests/rtl/cal_sar_tb.sv"; then
        echo "$name: compile failed"
        failed=$((failed + 1))
        status=1
        return
    fi

    vvp -n "$build/$name.vvp" > "$log" 2>&1
    local result
    result=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    grep -E '^(FAIL|  )' "$log" | head -n 40
    if [ -z "$result" ]; then
        echo "$name: no result line"
        failed=$((failed + 1))
        status=1
        return
    fi

    echo "$name: $result"
    local p=${result%% passed*}
    local f=${result#*, }
    f=${f%% failed*}
    passed=$((passed + p))
    failed=$((failed + f))
    [ "$f" -eq 0 ] || status=1
}

run default -Pcal_sar_tb.SEED=1
run short -Pcal_sar_tb.CYCLES_PER_BIT=3 -Pcal_sar_tb.HOLD_OFF_CYCLES=2 -Pcal_sar_tb.SEED=2

echo "$passed passed, $failed failed"
exit $status
