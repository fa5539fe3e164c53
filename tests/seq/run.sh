#!/usr/bin/env bash
# ==================================================================================================
# run.sh: the sequencer's Icarus bench and reset test, with figures
# ==================================================================================================
# Usage: bash tests/seq/run.sh [RUN_DIR]     (default: $SIGNOFF_DIR, the run folder signoff gives)
# Compiles rtl/seq.sv with tests/seq/seq_tb.sv and seq_ref.sv, and with tests/seq/seq_reset_tb.sv
# (iverilog -g2012), runs both in RUN_DIR and prints
#   failures = N        (seq_tb: failed checks)      checks = N        (information)
#   reset_unknowns = N  (seq_reset_tb)                reset_checks = N  (information)
# Exits non-zero when a tool is missing, a compile or run fails, or a figure line is missing or
# appears more than once; each tool's log stays in RUN_DIR.
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
run_dir="${1:-${SIGNOFF_DIR:-}}"
[ -n "$run_dir" ] || { echo "ERROR: no run folder: give one or set SIGNOFF_DIR" >&2; exit 2; }
mkdir -p "$run_dir"
run_dir="$(cd "$run_dir" && pwd)"

for t in iverilog vvp; do
  command -v "$t" >/dev/null || { echo "ERROR: $t not found" >&2; exit 2; }
done

# ---- compile and run one bench: NAME TOP SOURCES...
run_tb() {
  local name=$1 top=$2; shift 2
  if ! iverilog -g2012 -Wall -s "$top" -o "$run_dir/$name.vvp" "$@" > "$run_dir/$name.compile.log" 2>&1; then
    cat "$run_dir/$name.compile.log" >&2
    echo "ERROR: $name: compile failed" >&2; exit 1
  fi
  if ! (cd "$run_dir" && vvp -n "$name.vvp" > "$name.log" 2>&1); then
    tail -20 "$run_dir/$name.log" >&2
    echo "ERROR: $name: run failed" >&2; exit 1
  fi
  grep -E '^(FAIL|ERROR)' "$run_dir/$name.log" >&2 || true
}

# ---- one figure from a log: exactly one line `NAME = integer`
figure() {
  local log=$1 name=$2 lines
  lines=$(grep -cE "^$name = [0-9]+\$" "$log" || true)
  if [ "$lines" != 1 ]; then
    echo "ERROR: $(basename "$log"): $lines lines '$name = N' (one expected)" >&2; exit 1
  fi
  grep -E "^$name = [0-9]+\$" "$log"
}

cd "$root"
run_tb seq_tb       seq_tb       rtl/seq.sv tests/seq/seq_ref.sv tests/seq/seq_tb.sv
run_tb seq_reset_tb seq_reset_tb rtl/seq.sv tests/seq/seq_reset_tb.sv

figure "$run_dir/seq_tb.log"       failures
figure "$run_dir/seq_tb.log"       checks
figure "$run_dir/seq_reset_tb.log" reset_unknowns
figure "$run_dir/seq_reset_tb.log" reset_checks
