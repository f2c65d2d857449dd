#!/usr/bin/env bash
# ==============================================================================
# run.sh  sequencer testbench and reset test in Icarus
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

die() {
    echo "run.sh: $*" >&2
    exit 1
}

command -v iverilog > /dev/null || die "iverilog not found"
command -v vvp > /dev/null || die "vvp not found"

# ---- Sources -------------------------------------------------------------------
rtl=rtl/sequencer.sv
model=(model/column.sv model/sram16x16.sv)
params=tests/cases/model_die.txt

for file in "$rtl" "${model[@]}" "$params" tb/sequencer_tb.sv tb/sequencer_reset_tb.sv; do
    [[ -f $file ]] || die "missing $file"
done

# ---- Compile and run -------------------------------------------------------------
# Each log is shown on stderr when its step fails.
step() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        cat "$log" >&2
        die "failed: $*"
    fi
}

step "$out/bench_build.log" iverilog -g2012 -Wall -Wno-timescale -o "$out/bench.vvp" -s sequencer_tb \
    "$rtl" "${model[@]}" tb/sequencer_tb.sv
step "$out/bench.log" timeout 600 vvp -n "$out/bench.vvp" "+model_params=$params"

step "$out/reset_build.log" iverilog -g2012 -Wall -Wno-timescale -o "$out/reset.vvp" -s sequencer_reset_tb \
    "$rtl" tb/sequencer_reset_tb.sv
step "$out/reset.log" timeout 600 vvp -n "$out/reset.vvp"

grep '^FAIL' "$out/bench.log" >&2 || true
grep '^UNKNOWN' "$out/reset.log" >&2 || true

# ---- Figures -----------------------------------------------------------------
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
    [[ $(grep -c . <<< "$lines") -eq 1 ]] || die "no single figure $name in $log"
    echo "$lines"
}

failures=$(figure failures "$out/bench.log")
cycles=$(figure cycles "$out/bench.log")
unknown=$(figure reset_unknown_outputs "$out/reset.log")

echo "$failures"
echo "$cycles"
echo "$unknown"

# ---- CPU time of the run, for the bench table ------------------------------------
# times must run in this shell, not in a pipeline's subshell
cpu_file=$(mktemp)
times > "$cpu_file"
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$cpu_file"
rm -f "$cpu_file"
