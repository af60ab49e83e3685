#!/usr/bin/env bash
# A controller bench in Icarus: compiles rtl/wt_ctrl.sv and the real-number model
# (model/wt_model.sv) with benches/BENCH.sv, whose module BENCH is the top, runs it and
# prints the figures named after BENCH (each a line 'name = integer' of the bench's output).
# Fails when Icarus fails or any named figure is missing.
#   usage: scripts/icarus_bench.sh BENCH FIGURE [FIGURE ...]
set -euo pipefail
[ $# -ge 2 ] || { echo "usage: $0 BENCH FIGURE [FIGURE ...]" >&2; exit 2; }
bench=$1; shift
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/$bench}
mkdir -p "$out"
iverilog -g2012 -s "$bench" -o "$out/$bench.vvp" "$root/rtl/wt_ctrl.sv" "$root/model/wt_model.sv" "$root/benches/$bench.sv"
vvp -n "$out/$bench.vvp" > "$out/$bench.out"
names=$(IFS='|'; echo "$*")
grep -E "^($names) = -?[0-9]+$" "$out/$bench.out" | tee "$out/figures.txt"
[ "$(wc -l < "$out/figures.txt")" -eq $# ] || { echo "$bench printed $(wc -l < "$out/figures.txt") of its $# figures" >&2; exit 1; }
