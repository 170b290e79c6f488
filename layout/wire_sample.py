# Capacitance per um of the wires between blocks, from Magic's extraction of straight sample lines
# (python3 layout/wire_sample.py, from the project root).

import os
import re
import subprocess
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import LABEL, LAYERS, ROOT, new_layout, snap, write  # noqa: E402

OUT = ROOT / "build" / "wire_sample"
LENGTH = 100.0

# name: metal, width, and the grounded neighbours' width and gap (None for a lone line)
SAMPLES = {
    "lo": ("Metal5", 2.0, None),
    "lo_shielded": ("Metal5", 2.0, (1.0, 1.0)),
    "pa": ("TopMetal1", 3.0, None),
    "bias": ("Metal3", 1.0, None),
}

# the extraction signoff runs on a drawn block, capacitance only
MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell was not read}} }}
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


def draw(name, metal, width, shields):
    layout = new_layout()
    cell = layout.create_cell(name)
    layer = layout.layer(*LAYERS[metal])
    text = layout.layer(LAYERS[metal][0], LABEL)

    def line(net, y1, y2):
        cell.shapes(layer).insert(pya.DBox(0, snap(y1), LENGTH, snap(y2)))
        cell.shapes(text).insert(pya.DText(net, LENGTH / 2, (y1 + y2) / 2))

    line("line", 0, width)
    if shields:
        shield_width, gap = shields
        line("shield_low", -gap - shield_width, -gap)
        line("shield_high", width + gap, width + gap + shield_width)
    gds = OUT / name / f"{name}.gds"
    write(layout, gds)
    return gds


def extract(name, gds):
    folder = gds.parent
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=gds, cell=name))
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(folder / "extract.tcl")]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    if run.returncode or "SCRIPT FINISHED" not in run.stdout:
        raise RuntimeError(f"{name}: Magic failed, see {folder / 'extract.log'}")
    return folder / f"{name}.spice"


def line_capacitance(netlist):
    """Every capacitance on the net 'line', to the substrate and to the grounded neighbours, in fF."""
    total, found = 0.0, 0
    scale = {"a": 1e-3, "f": 1.0, "p": 1e3}
    for text in netlist.read_text().splitlines():
        words = text.split("$")[0].split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) != 4:
            raise ValueError(f"{netlist}: unparsed capacitor line '{text}'")
        if "line" not in words[1:3]:
            continue
        match = re.fullmatch(r"([0-9.eE+-]+)([afp]?)F?", words[3], re.IGNORECASE)
        if not match:
            raise ValueError(f"{netlist}: unparsed value in '{text}'")
        total += float(match.group(1)) * scale.get(match.group(2).lower(), 1e15)
        found += 1
    if not found:
        raise ValueError(f"{netlist}: no capacitance on the net 'line'")
    return total


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    print(f"{'sample':<12} {'metal':<10} {'width um':>8} {'neighbours':>14} {'C fF':>8} {'fF/um':>7}")
    for name, (metal, width, shields) in SAMPLES.items():
        capacitance = line_capacitance(extract(name, draw(name, metal, width, shields)))
        neighbours = f"{shields[0]:g} um at {shields[1]:g}" if shields else "none"
        print(f"{name:<12} {metal:<10} {width:>8.2f} {neighbours:>14} {capacitance:>8.2f} {capacitance / LENGTH:>7.4f}")


if __name__ == "__main__":
    main()
