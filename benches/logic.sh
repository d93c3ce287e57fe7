#!/usr/bin/env bash
# ctrl and the ladder model under Verilator; the bench prints failures = N
set -euo pipefail

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

# the build's own output stays in its log, so that no line of it is read as a figure
if ! verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -O2 --build-jobs 2 \
        --top-module logic_tb --Mdir "$work/obj" -o logic_tb \
        benches/logic_tb.sv rtl/ctrl.sv model/ladder.sv > "$work/build.log" 2>&1; then
    tail -30 "$work/build.log" >&2
    echo "logic.sh: the bench did not build" >&2
    exit 1
fi

"$work/obj/logic_tb" > "$work/run.log" 2>&1 || { tail -30 "$work/run.log" >&2; exit 1; }
grep -v '^failures = ' "$work/run.log" >&2 || true

# a run that stops short of its count line fails the bench
grep -E '^failures = [0-9]+$' "$work/run.log" || { echo "logic.sh: the bench stopped early" >&2; exit 1; }
