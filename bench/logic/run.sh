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

source "$root/bench/logic/icarus.sh"

compile sequencer_tb -DMODEL_PARAMETERS="\"$parameters\"" "$rtl" "$model" \
    "$root/bench/logic/sequencer_tb.sv"
compile reset_tb "$rtl" "$root/bench/logic/reset_tb.sv"

failures=$(run sequencer_tb failures)
unknown=$(run reset_tb unknown_outputs)
grep "^FAIL" "$out/sequencer_tb.log" >&2 || true
echo "logs in $out" >&2

echo "$failures"
echo "$unknown"
