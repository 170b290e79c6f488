#!/usr/bin/env bash
# Builds the sequencer benches in Icarus, runs them and prints their two figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd -P)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    out=$(realpath -m "$SIGNOFF_DIR")
else
    out=$(mktemp -d "${TMPDIR:-/tmp}/logic.XXXXXX")
fi

# build outputs stay out of the source tree
case "$out/" in
    "$root/build/"*) ;;
    "$root/"*) echo "run.sh: $out is inside the repository" >&2; exit 1 ;;
esac
mkdir -p "$out"

rtl=$root/rtl/wake_sequencer.sv
model=$root/model/upconverter_model.sv
parameters=$root/model/upconverter_model_tt.txt
for file in "$rtl" "$model" "$parameters" "$root/bench/logic/sequencer_tb.sv" \
            "$root/bench/logic/reset_tb.sv"; do
    if [[ ! -f $file ]]; then
        echo "run.sh: missing $file" >&2
        exit 1
    fi
done

# A "sorry" from iverilog means a construct it does not simulate as written, so it
# fails the build even though iverilog exits with 0.
compile() {
    local name=$1
    shift
    if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        echo "run.sh: $name does not compile" >&2
        exit 1
    fi
    if grep -qi "sorry" "$out/$name.compile.log"; then
        cat "$out/$name.compile.log" >&2
        echo "run.sh: iverilog cannot simulate $name as written" >&2
        exit 1
    fi
}

# the figure line, exactly once, from a run that ended with status 0
run() {
    local name=$1 figure=$2 status=0 lines
    (cd "$out" && vvp -n "$name.vvp" > "$name.log" 2>&1) || status=$?
    if [[ $status -ne 0 ]]; then
        tail -n 20 "$out/$name.log" >&2
        echo "run.sh: $name ended with status $status" >&2
        exit 1
    fi
    lines=$(grep -cE "^$figure = [0-9]+\$" "$out/$name.log" || true)
    if [[ $lines -ne 1 ]]; then
        tail -n 20 "$out/$name.log" >&2
        echo "run.sh: $name did not reach its end" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+\$" "$out/$name.log"
}

compile sequencer_tb -DMODEL_PARAMETERS="\"$parameters\"" "$rtl" "$model" \
    "$root/bench/logic/sequencer_tb.sv"
compile reset_tb "$rtl" "$root/bench/logic/reset_tb.sv"

failures=$(run sequencer_tb failures)
unknown=$(run reset_tb unknown_outputs)
grep "^FAIL" "$out/sequencer_tb.log" >&2 || true
echo "logs in $out" >&2

echo "$failures"
echo "$unknown"
