#!/usr/bin/env bash
# The sequencer's testbench around its synthesized netlist, zero delay, outside CI
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd -P)
out=$(mktemp -d "${TMPDIR:-/tmp}/gate_level.XXXXXX")
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=$root/build/rtl/synth/results/ihp-sg13g2/wake_sequencer/base/1_2_yosys.v
parameters=$root/model/upconverter_model_tt.txt
for file in "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$parameters"; do
    if [[ ! -f $file ]]; then
        echo "gate_level.sh: missing $file (make sequencer-cells builds the netlist)" >&2
        exit 1
    fi
done

# The kit's cell models route inputs through delayed_* nets that only their timing
# checks drive, and Icarus leaves those undriven. A copy outside the repository
# drops the specify blocks and ties each delayed_* net to its pin.
python3 - "$cells/sg13g2_stdcell.v" "$out/cells.v" <<'PYTHON'
import re
import sys

source = open(sys.argv[1]).read()


def untimed(match):
    body = re.sub(r"\bspecify\b.*?\bendspecify\b", "", match.group(0), flags=re.S)
    names = sorted(set(re.findall(r"\bdelayed_(\w+)", body)))
    ties = "".join(f"\tassign delayed_{name} = {name};\n" for name in names)
    return body.replace("endmodule", ties + "endmodule")


open(sys.argv[2], "w").write(re.sub(r"module\b.*?endmodule", untimed, source, flags=re.S))
PYTHON

source "$root/bench/logic/icarus.sh"
compile sequencer_gl -DMODEL_PARAMETERS="\"$parameters\"" "$netlist" "$out/cells.v" \
    "$cells/sg13g2_udp.v" "$root/model/upconverter_model.sv" "$root/bench/logic/sequencer_tb.sv"
failures=$(run sequencer_gl failures)
grep "^FAIL" "$out/sequencer_gl.log" || true
echo "logs in $out" >&2
echo "gate_level_$failures"
