#!/usr/bin/env python3
"""Write the synthesized wake-up sequencer as a SPICE subcircuit of the kit's standard cells."""

import argparse
import re
from collections import Counter
from pathlib import Path

import orfs
from orfs import FlowError

PORTS = ["clk", "rst_n", "enable", "rx_only", "bias_en", "lo_en", "tx_en", "pa_en", "ready", "VDD",
         "VSS"]
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}

YOSYS_SCRIPT = """\
yosys -import
read_verilog -lib {stubs}
read_verilog {netlist}
hierarchy -check -top {design}

# the synthesized netlist leaves the supply pins to the layout
yosys cd {design}
add -inout VDD 1
add -inout VSS 1
foreach cell [tee -q -s result.string select -list t:sg13g2_*] {{
  set name [string range $cell [string length {design}/] end]
  yosys connect -port $name VDD VDD
  yosys connect -port $name VSS VSS
}}
yosys cd ..
check -assert

# without a top module every module becomes a .SUBCKT
setattr -mod -unset top {design}
write_spice -neg VSS -pos VDD -inames {spice}
"""


def kit_subcircuits():
    """Pin order of every cell in the kit's transistor netlists."""
    path = orfs.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    lines = re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", path.read_text(), re.M | re.I)
    return {cell: pins.split() for cell, pins in lines}


def verilog_instances(text):
    """(cell, {pin: net}) for each instance of a kit cell in a flat Verilog netlist."""
    instances = []
    pattern = r"^\s*(sg13g2_\w+)\s+(\\\S+|\S+)\s*\((.*?)\);"
    for cell, _, body in re.findall(pattern, text, re.M | re.S):
        pins = re.findall(r"\.(\w+)\(\s*(\\\S+\s|[^)\s]+)\s*\)", body)
        instances.append((cell, {pin: net.strip().lstrip("\\") for pin, net in pins}))
    return instances


def spice_name(net):
    """Net name as write_spice spells it."""
    if net in ("1'h0", "1'b0"):
        return "VSS"
    if net in ("1'h1", "1'b1"):
        return "VDD"
    return re.sub(r"[$\\\[\]()<>=]", "_", net)


def check_pin_order(spice_text, verilog_text, subcircuits):
    """Every SPICE instance must connect the nets of one Verilog instance in the kit's pin order."""
    body = re.search(r"^\.SUBCKT\s+(\S+)\s+(.*?)$(.*?)^\.ENDS", spice_text, re.M | re.S)
    if not body or body.group(1) != orfs.DESIGN:
        raise FlowError(f"no .SUBCKT {orfs.DESIGN} in the SPICE netlist")
    if body.group(2).split() != PORTS:
        raise FlowError(f"subcircuit ports are {body.group(2).split()}, expected {PORTS}")

    written = Counter()
    for line in body.group(3).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if not fields[0].upper().startswith("X"):
            raise FlowError(f"unexpected element in the SPICE netlist: {line}")
        cell, nodes = fields[-1], fields[1:-1]
        if cell not in subcircuits:
            raise FlowError(f"{cell} has no transistor netlist in the kit")
        if len(nodes) != len(subcircuits[cell]):
            raise FlowError(f"{line} has {len(nodes)} nodes, the kit's {cell} {len(subcircuits[cell])}")
        written[(cell, frozenset(zip(subcircuits[cell], nodes)))] += 1

    expected = Counter()
    for cell, pins in verilog_instances(verilog_text):
        if cell not in subcircuits:
            raise FlowError(f"{cell} has no transistor netlist in the kit")
        nets = {pin: spice_name(net) for pin, net in pins.items()}
        nets.update(SUPPLIES)
        if set(nets) != set(subcircuits[cell]):
            raise FlowError(f"{cell} pins {sorted(nets)} differ from the kit's {subcircuits[cell]}")
        expected[(cell, frozenset(nets.items()))] += 1

    if not expected or written != expected:
        missing = expected - written
        extra = written - expected
        raise FlowError(f"SPICE instances differ from the netlist: missing {dict(missing)}, "
                        f"unexpected {dict(extra)}")
    return sum(expected.values()), Counter(cell for cell, _ in expected.elements())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spice", nargs="?", default="build/rtl/wake_sequencer_cells.spice",
                        type=Path, help="subcircuit to write")
    parser.add_argument("--work", default="build/rtl/synth", type=Path,
                        help="folder for the synthesis run (default build/rtl/synth)")
    arguments = parser.parse_args()
    spice = arguments.spice.resolve()
    work = arguments.work.resolve()

    try:
        orfs.run_orfs(work, "synth", "orfs_synth.log")
        netlist = orfs.results_dir(work) / "1_2_yosys.v"
        if not netlist.is_file():
            raise FlowError(f"{netlist} is missing")
        verilog_text = netlist.read_text()
        subcircuits = kit_subcircuits()

        # blackboxes whose ports follow the kit's .subckt lines, supplies included
        used = sorted({cell for cell, _ in verilog_instances(verilog_text)})
        stubs = work / "kit_cells.v"
        with open(stubs, "w") as handle:
            for cell in used:
                if cell not in subcircuits:
                    raise FlowError(f"{cell} has no transistor netlist in the kit")
                pins = ", ".join(subcircuits[cell])
                handle.write(f"(* blackbox *)\nmodule {cell} ({pins});\n  inout {pins};\nendmodule\n")

        script = work / "write_spice.tcl"
        script.write_text(YOSYS_SCRIPT.format(stubs=stubs, netlist=netlist,
                                              design=orfs.DESIGN, spice=spice))
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.unlink(missing_ok=True)
        status = orfs.run_logged(["yosys", "-c", str(script)], work / "write_spice.log")
        if status != 0 or not spice.is_file():
            raise FlowError(f"yosys write_spice failed, see {work / 'write_spice.log'}")

        count, cells = check_pin_order(spice.read_text(), verilog_text, subcircuits)
    except FlowError as error:
        spice.unlink(missing_ok=True)
        orfs.fail(str(error))

    print(f"{spice}: {count} kit cells, pin order checked against the kit's .subckt lines")
    for cell, number in sorted(cells.items()):
        print(f"  {number} x {cell}")


if __name__ == "__main__":
    main()
