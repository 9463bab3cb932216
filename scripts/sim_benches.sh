#!/usr/bin/env bash
# Every bench at every corner given, on past a missed row, then one line a run
# usage: scripts/sim_benches.sh CONFIG "CORNERS" JOBS BENCH...
set -uo pipefail
cd "$(dirname "$0")/.."
[ $# -ge 4 ] || { echo "usage: $0 CONFIG \"CORNERS\" JOBS BENCH..."; exit 2; }
config=$1
corners=$2
jobs=$3
shift 3
signoff=${SIGNOFF:-signoff}

summary=()
status=0
for corner in $corners; do
  for bench in "$@"; do
    out=build/signoff/${bench}_${corner}
    mkdir -p build/signoff
    log=build/signoff/${bench}_${corner}.log
    echo "== $bench at $corner, in $out"
    start=$(date +%s)
    "$signoff" sim "$config" "$bench" --corner "$corner" --samples 0 -j "$jobs" --out "$out" 2>&1 | tee "$log"
    code=${PIPESTATUS[0]}

    # signoff sim prints one line a row: met, missed or not measured
    met=$(grep -c '^row [^,]*, met' "$log")
    missed=$(sed -n 's/^row \([^,]*\), missed.*/\1/p' "$log" | tr '\n' ' ')
    unmeasured=$(sed -n 's/^row \([^,]*\), not measured.*/\1/p' "$log" | tr '\n' ' ')
    line="$bench $corner: exit $code in $(( $(date +%s) - start )) s, met $met"
    [ -n "$missed" ] && line="$line, missed: ${missed% }"
    [ -n "$unmeasured" ] && line="$line, not measured: ${unmeasured% }"
    if [ "$code" -ne 0 ] && [ -z "$missed$unmeasured" ]; then
      line="$line, see $log"
    fi
    summary+=("$line")
    [ "$code" -eq 0 ] || status=1
  done
done

echo "== results"
printf '%s\n' "${summary[@]}"
[ $status -eq 0 ] || echo "a row was missed or a bench did not finish (signoff/pending lists the rows not met yet)"
exit $status
