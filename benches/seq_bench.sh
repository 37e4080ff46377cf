#!/usr/bin/env bash
# Sequencer benches in Icarus (directed, and the model's cases replayed), prints failures = N
set -euo pipefail

work="${SIGNOFF_DIR:-$(mktemp -d)}"
cases="${SEQ_CASES:-tests/cases/seq}"
listed=tests/seq/listed_misses
status=0
failures=0

# Each bench must reach its end and print one failures line.
for bench in tb_sequencer tb_cases; do
  log="$work/$bench.log"
  iverilog -g2012 -Wall -o "$work/$bench.vvp" rtl/daerc_sequencer.sv "tests/seq/$bench.sv"
  vvp -n "$work/$bench.vvp" "+cases=$cases" > "$log" || true
  grep -E '^(case|miss)' "$log" || true
  if ! grep -q '^bench end$' "$log" || [ "$(grep -c '^failures = [0-9]*$' "$log")" -ne 1 ]; then
    tail -n 20 "$log" >&2
    echo "unlisted miss: $bench (bench did not reach its end)"
    status=1
    continue
  fi
  failures=$((failures + $(sed -n 's/^failures = //p' "$log")))
done

# A listed miss is reported without failing the script. A case file that the bench cannot
# read fails it even when the case is listed.
for name in $(cat "$work"/tb_*.log | sed -n 's/^miss: \([^:]*\):.*/\1/p' | sort -u); do
  reason=$(awk -v name="$name" '$1 == name { $1 = ""; sub(/^ /, ""); print; exit }' "$listed")
  if [ -n "$reason" ] && ! grep -q "^miss: $name: case file" "$work"/tb_*.log; then
    echo "listed miss: $name ($reason)"
  else
    echo "unlisted miss: $name"
    status=1
  fi
done
for name in $(awk '!/^#/ && NF { print $1 }' "$listed"); do
  if grep -q "^case $name: pass" "$work"/tb_*.log; then echo "listed case passes: $name"; fi
done

echo "failures = $failures"
exit $status
