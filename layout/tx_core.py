# Draws tx_core with IHP's PCells into build/layout/tx_core.gds (klayout -zz -r layout/tx_core.py, from the
# project root); with -rd png=doc/tx_core_layout.png it also generates that picture of the layout.

import re
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "netlist" / "tx_core.spice"
GDS = ROOT / "build" / "layout" / "tx_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LABEL = 25

# cut between METALS[n] and METALS[n + 1]: size, space, enclosure below, enclosure above
CUTS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05), ("Via3", 0.19, 0.29, 0.05, 0.05),
        ("Via4", 0.19, 0.29, 0.05, 0.05), ("TopVia1", 0.42, 0.42, 0.1, 0.42)]

# routing widths in um, from 2 mA/um on Metal2 to Metal5 and 0.4 mA a via
RAIL = 7.0          # vdd and vss, 12 mA for the four inverters
SUPPLY = 2.0        # one inverter's 3 mA
SIGNAL = 1.0
TRACK = 1.0         # baseband buses, and the slot of each track above the switch row
OUTPUT_TRACK = 0.6  # mixer output buses
LO_TRACK = 0.3      # LO buses and the vss tracks around them, narrow for the LO load
PITCH = 2.0
GAP = 0.6           # between wide wires of different nets


# schematic sizes

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    number = re.match(r"[-+0-9.eE]+", text).group(0)
    return float(number) * scale.get(text[len(number):len(number) + 1].lower(), 1)


PORTS = {}


def read_schematic(path):
    """{subcircuit: {instance: (model, {parameter: text}, nodes)}}. Every size and every mixer
    connection is taken from the schematic, so that the two can't drift apart."""
    lines, cells, inside = [], {}, None
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = cells.setdefault(words[1], {})
            PORTS[words[1]] = [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            inside = None
        elif inside is not None and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            inside[words[0]] = (nodes[-1], dict(word.split("=", 1) for word in words if "=" in word), nodes[:-1])
    return cells


SIZES = read_schematic(SCHEMATIC)


def flatten(cell, nets=None, prefix=""):
    """The devices under cell as {path: (model, parameters, nodes on the top cell's nets)}."""
    ports = PORTS[cell]
    nets = nets or dict(zip(ports, ports))
    devices = {}
    for name, (model, parameters, nodes) in SIZES[cell].items():
        mapped = [nets[node] if node in nets else f"{prefix}{node}" for node in nodes]
        if model in SIZES:
            devices |= flatten(model, dict(zip(PORTS[model], mapped)), f"{prefix}{name}.")
        else:
            devices[prefix + name] = (model, parameters, mapped)
    return devices


def find(devices, model, **nodes):
    """The one device of that model whose named terminals (d, g, s, or plus and minus) are on those nets."""
    order = {"d": 0, "g": 1, "s": 2, "plus": 0, "minus": 1}
    found = [device for device in devices.values() if device[0] == model
             and all(device[2][order[terminal]] == net for terminal, net in nodes.items())]
    if len(found) != 1:
        raise LookupError(f"{len(found)} devices {model} {nodes} in the schematic")
    return found[0]


# drawing

class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.pcells = {}
        if pya.Library.library_by_name("SG13_dev") is None:
            raise RuntimeError("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH to the kit's klayout folder")

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y):
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(pya.DText(text, x, y))

    def cuts(self, name, x1, y1, x2, y2, edge, space, margin_x, margin_y):
        """An array of cuts centred in a rectangle, margin_x and margin_y in from its sides."""
        columns = int((x2 - x1 - 2 * margin_x + space) / (edge + space) + 1e-6)
        rows = int((y2 - y1 - 2 * margin_y + space) / (edge + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {name} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        pitch = edge + space
        left = (x1 + x2 - columns * pitch + space) / 2
        bottom = (y1 + y2 - rows * pitch + space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(name, snap(x), snap(y), snap(x) + edge, snap(y) + edge)

    def via(self, lower, upper, x1, y1, x2, y2):
        """Metal on every level from lower to upper over the rectangle, and the cuts between them."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            name, edge, space, below, above = CUTS[level]
            margin = max(below, above)
            self.cuts(name, x1, y1, x2, y2, edge, space, margin, margin)

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.pcells[key]

    def place(self, cell, x, y, into=None):
        (into or self.cell).insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]


def snap(x, grid=0.005):
    return round(x / grid) * grid


class Transistor:
    """A PCell MOS with its fingers strapped. Even strips join on Metal3 bands to the left
    spine and odd strips to the right spine, and the gates on a poly bar over the top edge
    that ends on a Metal2 bar. The caller draws the spines."""

    def __init__(self, draw, model, parameters, x, y, left, right):
        kind = "pmos" if "pmos" in model else "nmos"
        cell = draw.pcell(kind, w=parameters["w"], l=parameters["l"], ng=parameters.get("ng", "1"))
        draw.place(cell, x, y)
        active = draw.shapes_of(cell, "Activ")[0].moved(x, y)
        self.active = active
        strips = sorted((b.moved(x, y) for b in draw.shapes_of(cell, "Metal1")), key=lambda b: b.left)
        poly = sorted((b.moved(x, y) for b in draw.shapes_of(cell, "GatPoly")), key=lambda b: b.left)
        width = active.height()
        top, bottom = active.top, active.bottom

        # Metal3 bands, even strips to the left spine, odd ones to the right. Each strip rises to
        # Metal2 and Metal3 only inside its own bands, because full-length Metal2 over the strips
        # nearly doubled the output's wiring capacitance. The strip's Metal1 then carries at most
        # a quarter of its current, 0.3 mA in the inverter NMOS.
        bands = max(2, 2 * round(width / 5.0))
        gap = 0.3 if width / bands > 1.0 else 0.21
        height = width / bands
        for band in range(bands):
            low = snap(bottom + band * height + (gap / 2 if band else 0))
            high = snap(bottom + (band + 1) * height - (gap / 2 if band < bands - 1 else 0))
            side = band % 2
            if side == 0:
                draw.box("Metal3", left[0], low, active.right, high)
            else:
                draw.box("Metal3", active.left, low, right[1], high)
            for index, strip in enumerate(strips):
                if index % 2 == side:
                    centre = strip.center().x
                    draw.box("Metal1", centre - 0.13, low, centre + 0.13, high)
                    short = max(0.0, 0.144 / 0.28 - (high - low) + 0.01)
                    draw.box("Metal2", centre - 0.14, low - (short if band == 0 else 0),
                             centre + 0.14, high + (short if band == bands - 1 else 0))
                    draw.cuts("Via1", centre - 0.13, low, centre + 0.13, high, 0.19, 0.29, 0.035, 0.05)
                    draw.cuts("Via2", centre - 0.14, low, centre + 0.14, high, 0.19, 0.29, 0.045, 0.05)

        # gate bar
        poly_left = min(poly[0].left, poly[0].center().x - 0.2)
        poly_right = max(poly[-1].right, poly[-1].center().x + 0.2)
        draw.box("GatPoly", poly_left, top + 0.18, poly_right, top + 0.52)
        draw.cuts("Cont", poly_left, top + 0.27, poly_right, top + 0.43, 0.16, 0.2, 0.07, 0.0)
        bar_left = min(poly_left, active.center().x - 0.3)
        bar_right = max(poly_right, active.center().x + 0.3)
        draw.box("Metal1", bar_left, top + 0.22, bar_right, top + 0.81)
        draw.box("Metal2", bar_left, top + 0.52, bar_right, top + 0.81)
        draw.cuts("Via1", bar_left, top + 0.52, bar_right, top + 0.81, 0.19, 0.29, 0.05, 0.05)
        self.gate = pya.DBox(bar_left, top + 0.52, bar_right, top + 0.81)


def active_width(draw, model, parameters):
    kind = "pmos" if "pmos" in model else "nmos"
    cell = draw.pcell(kind, w=parameters["w"], l=parameters["l"], ng=parameters.get("ng", "1"))
    return draw.shapes_of(cell, "Activ")[0].width()


def row(draw, x, y, entries, clearance=0.4):
    """Spines (a width) and transistors ((model, parameters)) from left to right, each spine shared by its
    neighbours. Returns the spines' x extents and the transistors."""
    spines, devices, position = [], [], x
    for entry in entries:
        if isinstance(entry, tuple):
            width = active_width(draw, *entry[:2])
            left_of_next = position + clearance + width + clearance
            devices.append((entry, position + clearance, width))
            position = left_of_next
        else:
            spines.append((position, position + entry))
            position += entry
    placed = []
    for index, (entry, left, width) in enumerate(devices):
        placed.append(Transistor(draw, *entry[:2], left, y, spines[index], spines[index + 1]))
    return spines, placed


def tap(draw, kind, x1, y1, x2, y2):
    """A substrate (p) or well (n) tie strip with its Metal1."""
    draw.box("Activ", x1, y1, x2, y2)
    draw.cuts("Cont", x1, y1, x2, y2, 0.16, 0.2, 0.07, 0.07)
    draw.box("Metal1", x1, y1, x2, y2)
    if kind == "p":
        draw.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    else:
        draw.box("NWell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)


def resistor(draw, parameters, x, y):
    """An rppd with its body from y up; returns its bottom and top Metal1 pads."""
    cell = draw.pcell("rppd", w=parameters["w"], l=parameters["l"], b=parameters.get("b", "0"))
    draw.place(cell, x, y)
    pads = sorted((b.moved(x, y) for b in draw.shapes_of(cell, "Metal1")), key=lambda b: b.bottom)
    return pads[0], pads[-1]


def capacitor(draw, parameters, x, y):
    """A cap_cmim with its MIM from (x, y); the top plate is TopMetal1, the bottom one Metal5."""
    cell = draw.pcell("cmim", w=parameters["w"], l=parameters["l"])
    draw.place(cell, x, y)
    return pya.DBox(x, y, x + value(parameters["w"]) * 1e6, y + value(parameters["l"]) * 1e6)


# one pre-PA channel

# rails of the inverter row, bottom to top
VSS = (0.0, RAIL)
VDD = (RAIL + GAP, 2 * RAIL + GAP)
ENB = (VDD[1] + GAP, VDD[1] + GAP + SIGNAL)
EN = (ENB[1] + GAP, ENB[1] + GAP + SIGNAL)
IB = (EN[1] + GAP, EN[1] + GAP + SIGNAL)
DEVICES = IB[1] + 2.2          # bottom of the inverter actives


def channel(layout):
    """One inverter of the pre-PA with its two coupling capacitors and resistors, in local coordinates.
    The sum stub ends on the right edge, where the neighbouring channel of the same output meets it;
    the rails run from edge to edge."""
    cell = layout.create_cell("prepa_channel")
    draw = Drawing(layout, cell)
    network, inverter = SIZES["feedback_network"], SIZES["inverter_core"]
    coupling, bias = network["XC"][1], network["XCp"][1]
    coupling_width, bias_width = value(coupling["w"]) * 1e6, value(bias["w"]) * 1e6
    mim_left = 5.0
    width = snap(max(mim_left + coupling_width + 0.6 + 1.6, mim_left + bias_width + 9.0))
    y = DEVICES

    # rails
    for low, high in (VSS, VDD, ENB, EN, IB):
        draw.box("Metal4", 0, low, width, high)

    # inverter row, from the right edge leftwards
    entries = [1.0, inverter["XUp"], SUPPLY, inverter["XP"], SUPPLY, inverter["XN"], SUPPLY, inverter["XDg"], 1.0]
    span = sum(e if not isinstance(e, tuple) else active_width(draw, *e[:2]) + 0.8 for e in entries)
    resistor_width = 0.5
    start = snap(width - 1.0 - resistor_width - 1.0 - 0.6 - 0.6 - span)
    spines, (up, pmos, nmos, down) = row(draw, start, y, entries)
    gatep_spine, vdd_spine, out_spine, vss_spine, gate_spine = spines
    top_p, top_n = pmos.active.top, nmos.active.top

    # substrate and well ties under the row
    tap(draw, "p", out_spine[1] + 0.2, y - 1.4, gate_spine[0], y - 0.8)
    tap(draw, "n", gatep_spine[1], y - 1.4, out_spine[0] - 0.2, y - 0.8)
    draw.box("NWell", up.active.left - 0.6, y - 1.8, pmos.active.right + 0.6, top_p + 1.2)

    # supplies down to the rails
    draw.box("Metal3", vss_spine[0], VSS[0], vss_spine[1], top_n)
    draw.box("Metal3", vdd_spine[0], VDD[0], vdd_spine[1], top_p)
    draw.via("Metal3", "Metal4", vss_spine[0], VSS[0] + 0.5, vss_spine[1], VSS[1] - 0.5)
    draw.via("Metal3", "Metal4", vdd_spine[0], VDD[0] + 0.5, vdd_spine[1], VDD[1] - 0.5)
    draw.via("Metal1", "Metal3", vss_spine[0], y - 1.4, vss_spine[1], y - 0.8)
    draw.via("Metal1", "Metal3", vdd_spine[0], y - 1.4, vdd_spine[1], y - 0.8)
    draw.box("Metal3", out_spine[0], y, out_spine[1], max(top_p, top_n))

    # sum stub on Metal5 to the right edge, and down to the bottom edge there
    stub = (y + 1.0, y + 3.0)
    draw.via("Metal3", "Metal5", out_spine[0], stub[0], out_spine[1], stub[1])
    draw.box("Metal5", out_spine[0], stub[0], width, stub[1])
    draw.box("Metal5", width - 1.0, 0, width, stub[1])

    # feedback resistor from the NMOS gate to the output
    feedback_x = width - 1.0 - resistor_width
    bottom, top = resistor(draw, network["XR"][1], feedback_x, y + 2.5)
    draw.via("Metal1", "Metal5", bottom.left - 0.07, stub[0] + 0.2, bottom.right + 0.07, bottom.top)
    draw.via("Metal1", "Metal3", top.left - 0.07, top.bottom, top.right + 0.07, top.top + 0.3)

    # NMOS gate: stack up to the coupling capacitor's bottom plate, bar over to the switch and resistor
    gate_bar = (top_n + 0.52, top_n + 1.52)
    centre = nmos.active.center().x
    draw.via("Metal2", "Metal5", centre - 0.5, gate_bar[0], centre + 0.5, gate_bar[1])
    draw.box("Metal3", centre - 0.5, gate_bar[0], feedback_x + resistor_width + 0.07, gate_bar[1])
    draw.box("Metal3", gate_spine[0], y, gate_spine[1], gate_bar[1])
    draw.box("Metal3", top.left - 0.07, top.bottom, top.right + 0.07, gate_bar[1])

    # power-down switch gates, down to enb and en
    enb_x = (gate_spine[1] + 0.6, gate_spine[1] + 1.2)
    draw.box("Metal2", down.gate.left, down.gate.bottom, enb_x[1], down.gate.top)
    draw.via("Metal2", "Metal3", enb_x[0], down.gate.bottom, enb_x[1], down.gate.top)
    draw.box("Metal3", enb_x[0], ENB[0], enb_x[1], down.gate.top)
    draw.via("Metal3", "Metal4", enb_x[0], ENB[0], enb_x[1], ENB[1])

    # PMOS side: bias resistor from ib, switch to vdd, gate stack
    bias_x = snap(gatep_spine[0] - 1.0 - resistor_width)
    bottom, top = resistor(draw, network["XRb"][1], bias_x, y)
    draw.via("Metal1", "Metal3", bottom.left - 0.07, bottom.bottom - 0.3, bottom.right + 0.07, bottom.top)
    draw.box("Metal3", bottom.left - 0.07, IB[0], bottom.right + 0.07, bottom.top)
    draw.via("Metal3", "Metal4", bottom.left - 0.07, IB[0], bottom.right + 0.07, IB[1])
    draw.via("Metal1", "Metal3", top.left - 0.07, top.bottom, top.right + 0.07, top.top + 0.3)
    draw.box("Metal3", top.left - 0.07, top.bottom, gatep_spine[1], top.top + 0.3)

    en_x = (bias_x - 1.2, bias_x - 0.6)
    draw.box("Metal2", en_x[0], up.gate.bottom, up.gate.right, up.gate.top)
    draw.via("Metal2", "Metal3", en_x[0], up.gate.bottom, en_x[1], up.gate.top)
    draw.box("Metal3", en_x[0], EN[0], en_x[1], up.gate.top)
    draw.via("Metal3", "Metal4", en_x[0], EN[0], en_x[1], EN[1])

    gatep_bar = (top_p + 0.52, top_p + 1.52)
    centre = pmos.active.center().x
    draw.via("Metal2", "Metal5", centre - 0.5, gatep_bar[0], centre + 0.5, gatep_bar[1])
    draw.box("Metal3", gatep_spine[0], gatep_bar[0], centre, gatep_bar[1])
    draw.box("Metal3", gatep_spine[0], y, gatep_spine[1], gatep_bar[1])

    # capacitors: coupling next to the row, bias above it
    coupling_y = snap(max(gate_bar[1], gatep_bar[1]) + 2.0 + 0.6)
    plate = capacitor(draw, coupling, mim_left, coupling_y)
    bias_y = snap(plate.top + 0.6 + 1.8 + 0.6)
    bias_plate = capacitor(draw, bias, mim_left, bias_y)
    gate_x = nmos.active.center().x
    draw.box("Metal5", gate_x - 0.5, gate_bar[0], gate_x + 0.5, coupling_y)

    # PMOS gate route on Metal5 round the coupling capacitor's left side
    route = (1.2, 2.7)
    draw.box("Metal5", route[0], gatep_bar[0], centre + 0.5, gatep_bar[1])
    draw.box("Metal5", route[0], gatep_bar[0], route[1], bias_y + 5.0)
    draw.box("Metal5", route[0], bias_y, mim_left, bias_y + 5.0)

    # top plates joined on TopMetal1; the riser leaves beside the bias capacitor, clear of the mixer
    bridge = (snap(bias_plate.right - 6.0), snap(bias_plate.right - 2.0))
    draw.box("TopMetal1", bridge[0], plate.top - 2.0, bridge[1], bias_y + 2.0)
    riser = (snap(bias_plate.right + 4.0), snap(bias_plate.right + 8.0))
    cell_top = snap(bias_plate.top + 0.6)
    draw.box("TopMetal1", bridge[0], bias_plate.top - 6.0, riser[1], bias_plate.top - 2.0)
    draw.box("TopMetal1", riser[0], bias_plate.top - 6.0, riser[1], cell_top)
    return cell, width, cell_top, riser


# enable inverter and PMOS bias diode, over their lines at the left end of the mixer band

def bias_devices(draw, x, y, lines):
    devices = flatten("tx_core")
    diode = find(devices, "sg13_lv_pmos", d="ib", g="ib")
    switch = find(devices, "sg13_lv_pmos", d="ib", g="en")
    pull_up = find(devices, "sg13_lv_pmos", d="enb", g="en")
    pull_down = find(devices, "sg13_lv_nmos", d="enb", g="en")
    entries = [SUPPLY, diode, SIGNAL, switch, SUPPLY, pull_up, SIGNAL, pull_down, SUPPLY]
    spines, (diode, switch, pull_up, pull_down) = row(draw, x, y, entries)
    vdd_left, ib_spine, vdd_right, enb_spine, vss_spine = spines
    highest = max(device.active.top for device in (diode, switch, pull_up, pull_down))

    tap(draw, "n", vdd_left[0], y - 1.4, enb_spine[0] - 0.2, y - 0.8)
    tap(draw, "p", enb_spine[1] + 0.2, y - 1.4, vss_spine[1], y - 0.8)
    draw.box("NWell", diode.active.left - 0.6, y - 1.8, pull_up.active.right + 0.6, highest + 1.2)

    # spines down to their lines
    for spine, net, top in ((vdd_left, "vdd", highest), (ib_spine, "ib", max(highest, diode.gate.top)),
                            (vdd_right, "vdd", highest), (enb_spine, "enb", highest), (vss_spine, "vss", highest)):
        rail = lines[net]
        draw.box("Metal3", spine[0], rail[0], spine[1], top)
        draw.via("Metal3", "Metal4", spine[0], rail[0], spine[1], rail[1])
    draw.via("Metal1", "Metal3", vdd_left[0], y - 1.4, vdd_left[1], y - 0.8)
    draw.via("Metal1", "Metal3", vss_spine[0], y - 1.4, vss_spine[1], y - 0.8)

    # the diode's gate on its drain
    draw.box("Metal2", diode.gate.left, diode.gate.bottom, ib_spine[1], diode.gate.top)
    draw.via("Metal2", "Metal3", ib_spine[0], diode.gate.bottom, ib_spine[1], diode.gate.top)

    # en on Metal4 over the row, down to its line left of it
    en_y = (snap(highest + 1.6), snap(highest + 2.6))
    for device in (switch, pull_up, pull_down):
        centre = device.active.center().x
        draw.via("Metal2", "Metal3", centre - 0.4, device.gate.bottom, centre + 0.4, device.gate.top)
        draw.box("Metal3", centre - 0.4, device.gate.bottom, centre + 0.4, en_y[1])
        draw.via("Metal3", "Metal4", centre - 0.4, en_y[0], centre + 0.4, en_y[1])
    drop = (vdd_left[0] - 1.6, vdd_left[0] - 0.6)
    draw.box("Metal4", drop[0], en_y[0], pull_down.active.center().x + 0.4, en_y[1])
    draw.box("Metal3", drop[0], lines["en"][0], drop[1], en_y[1])
    draw.via("Metal3", "Metal4", drop[0], lines["en"][0], drop[1], lines["en"][1])
    draw.via("Metal3", "Metal4", drop[0], en_y[0], drop[1], en_y[1])
    return vss_spine[1]


# passive IQ mixer

# switches by (gate, baseband side), I and Q alternating and mirrored about the middle
MIXER_ORDER = [("lo_ip", "bb_ip"), ("lo_qp", "bb_qn"), ("lo_in", "bb_in"), ("lo_qn", "bb_qp"),
               ("lo_qn", "bb_qn"), ("lo_in", "bb_ip"), ("lo_qp", "bb_qp"), ("lo_ip", "bb_in")]
BASEBAND = ["bb_ip", "bb_in", "bb_qp", "bb_qn"]
LO = ["lo_ip", "lo_in", "lo_qp", "lo_qn"]
MIX = ["mix_ip", "mix_qn", "mix_qp", "mix_in"]
# tracks over the row, bottom to top, None for vss. Each LO pair lies between two vss tracks, so its
# phases see mirrored surroundings and the I and Q pairs the same ones.
UPPER = [None, "lo_ip", "lo_in", None, "lo_qp", "lo_qn", None] + MIX


def mixer(draw, centre, y, top_edge_gap=2.0):
    """The switch row, I and Q interleaved between two dummies, with the baseband buses below it and
    the LO buses, between vss tracks, and the output buses above. Returns the pin places, the band's
    top and the vss track."""
    devices = flatten("tx_core")
    switches = [find(devices, "sg13_lv_nmos", g=gate, d=drain) for gate, drain in MIXER_ORDER]
    dummy = (switches[0][0], switches[0][1], ["vss", "vss", "vss"])
    devices = [dummy] + switches + [dummy]
    model, parameters = devices[0][0], devices[0][1]
    pitch = 0.8 + active_width(draw, model, parameters) + 0.8 + 0.8 + 0.6
    left = snap(centre - len(devices) * pitch / 2 + 0.3)

    vss_track = (y, y + TRACK)
    baseband = {net: (snap(y + PITCH * (k + 1)), snap(y + PITCH * (k + 1) + TRACK)) for k, net in enumerate(BASEBAND)}
    row_y = snap(y + PITCH * (len(BASEBAND) + 1) + 1.8)

    placed = []
    for index, (model, parameters, nodes) in enumerate(devices):
        x = left + index * pitch
        spines, (device,) = row(draw, x, row_y, [0.8, (model, parameters), 0.8])
        placed.append((device, spines, nodes))
    top = max(device.active.top for device, _, _ in placed)
    heights = []
    for k, net in enumerate(UPPER):
        inset = (TRACK - (OUTPUT_TRACK if net in MIX else LO_TRACK)) / 2
        heights.append((snap(top + 2.0 + PITCH * k + inset), snap(top + 2.0 + PITCH * k + TRACK - inset)))
    lo = {net: heights[k] for k, net in enumerate(UPPER) if net in LO}
    mix = {net: heights[k] for k, net in enumerate(UPPER) if net in MIX}
    shields = [heights[k] for k, net in enumerate(UPPER) if net is None]
    lo_bottom, lo_top = shields[0][0], shields[-1][1]
    band_top = snap(max(high for _, high in mix.values()) + top_edge_gap)

    # substrate tie under the row
    tap(draw, "p", left, row_y - 1.4, left + len(devices) * pitch - 0.6, row_y - 0.8)

    # risers: I buses leave at the left end, Q buses at the right end, outputs in the middle
    risers = {}
    span = (left - 1.0 - 5 * PITCH, left + len(devices) * pitch - 0.6 + 1.0 + 5 * PITCH)
    shield_risers = []
    outer = (("bb_ip", "bb_qp"), ("bb_in", "bb_qn"), (None, None), ("lo_ip", "lo_qp"), ("lo_in", "lo_qn"))
    for k, (i_net, q_net) in enumerate(outer):
        i_x, q_x = snap(span[0] + PITCH * k), snap(span[1] - PITCH * k - SIGNAL)
        if i_net:
            risers[i_net], risers[q_net] = i_x, q_x
        else:
            shield_risers += [i_x, q_x]
    for k, net in enumerate(MIX):
        risers[net] = snap(centre + (k - 2) * PITCH + 0.5)
    tracks = baseband | lo | mix
    for net, (low, high) in tracks.items():
        if net in MIX:
            draw.box("Metal4", left, low, left + len(devices) * pitch - 0.6, high)
        else:
            draw.box("Metal4", span[0], low, span[1], high)
        # LO risers all start under the first vss track, so both pairs run side by side for the same length
        draw.box("Metal5", risers[net], lo_bottom if net in LO else low, risers[net] + SIGNAL, band_top)
        draw.via("Metal4", "Metal5", risers[net], low, risers[net] + SIGNAL, high)

    # vss tracks, and a vss riser between the baseband and LO risers at each end
    for low, high in shields:
        draw.box("Metal4", span[0], low, span[1], high)
        for x in shield_risers:
            draw.via("Metal4", "Metal5", x, low, x + SIGNAL, high)
    for x in shield_risers:
        draw.box("Metal5", x, lo_bottom, x + SIGNAL, band_top)

    # each switch to its buses. Every gate riser runs up to the last vss track, so that each output spine
    # sees the same length of both phases beside it. A vss stub left of each gate riser hides it from the
    # output spine of the switch to the left; the dummies' stubs tie the vss tracks down.
    for device, (left_spine, right_spine), (drain, gate, source, *_) in placed:
        stub = snap(left_spine[1] + 0.25)
        draw.box("Metal3", stub, device.active.top + 0.3, stub + 0.4, lo_top)
        for low, high in shields:
            draw.via("Metal3", "Metal4", stub, low, stub + 0.4, high)
        if gate == "vss":
            draw.box("Metal3", left_spine[0], vss_track[0], left_spine[1], device.gate.top)
            draw.box("Metal3", right_spine[0], vss_track[0], right_spine[1], device.active.top)
            draw.via("Metal2", "Metal3", stub, device.gate.bottom, stub + 0.4, device.gate.top)
            draw.box("Metal2", left_spine[0], device.gate.bottom, device.gate.right, device.gate.top)
            draw.via("Metal2", "Metal3", left_spine[0], device.gate.bottom, left_spine[1], device.gate.top)
            for spine in (left_spine, right_spine):
                draw.via("Metal3", "Metal4", spine[0], vss_track[0], spine[1], vss_track[1])
                draw.via("Metal1", "Metal3", spine[0], row_y - 1.4, spine[1], row_y - 0.8)
            continue
        draw.box("Metal3", left_spine[0], baseband[drain][0], left_spine[1], device.active.top)
        draw.via("Metal3", "Metal4", left_spine[0], baseband[drain][0], left_spine[1], baseband[drain][1])
        draw.box("Metal3", right_spine[0], row_y, right_spine[1], mix[source][1])
        draw.via("Metal3", "Metal4", right_spine[0], mix[source][0], right_spine[1], mix[source][1])
        centre_x = device.active.center().x
        draw.via("Metal2", "Metal3", centre_x - 0.4, device.gate.bottom, centre_x + 0.4, device.gate.top)
        draw.box("Metal3", centre_x - 0.4, device.gate.bottom, centre_x + 0.4, lo_top)
        draw.via("Metal3", "Metal4", centre_x - 0.4, lo[gate][0], centre_x + 0.4, lo[gate][1])

    pins = {net: (risers[net] + SIGNAL / 2, band_top - 0.5) for net in tracks}
    return pins, band_top, vss_track


# whole core

# vertical lines of the supply column, from the rails up to the mixer band
COLUMN = {"ib": (0.5, 2.5), "vdd": (3.1, 4.1), "vss": (4.7, 5.7), "enb": (6.3, 7.3), "en": (7.9, 8.9)}
LEFT = 10.0
RAILS = {"vss": VSS, "vdd": VDD, "enb": ENB, "en": EN, "ib": IB}


def core(layout):
    top = layout.create_cell("tx_core")
    draw = Drawing(layout, top)
    cell, width, height, riser = channel(layout)

    # channels: sum_p of ip and qn meets at x = LEFT + width, sum_n of qp and in at LEFT + 3 width
    channels = {"ip": (LEFT, False), "qn": (LEFT + 2 * width, True),
                "qp": (LEFT + 2 * width, False), "in": (LEFT + 4 * width, True)}
    for name, (x, mirrored) in channels.items():
        transform = pya.DTrans(pya.DTrans.M90 if mirrored else pya.DTrans.R0, x, 0)
        top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    right = LEFT + 4 * width + 1.0
    risers = {name: (x - riser[1], x - riser[0]) if mirrored else (x + riser[0], x + riser[1])
              for name, (x, mirrored) in channels.items()}

    # mixer band over the channels, with the bias lines under its left end
    band = snap(height + 2.0)
    pins, band_top, vss_track = mixer(draw, LEFT + 2 * width, band)
    lines = {"vss": vss_track}
    for k, net in enumerate(("vdd", "ib", "enb", "en")):
        lines[net] = (snap(vss_track[0] + (k + 1) * (SIGNAL + GAP)), snap(vss_track[1] + (k + 1) * (SIGNAL + GAP)))
    above_lines = lines["en"][1] + 2.0

    # decoupling capacitor and the bias devices beside it
    decoupling = capacitor(draw, find(flatten("tx_core"), "cap_cmim", plus="ib", minus="vdd")[1],
                           LEFT + 1.0, above_lines + 0.6)
    if decoupling.top + 0.6 > band_top - 1.0:
        band_top = snap(decoupling.top + 2.0)
    bias_right = bias_devices(draw, decoupling.right + 3.0, above_lines + 3.0, lines)
    if bias_right > risers["ip"][0] - 2.0:
        raise RuntimeError("the bias devices run into the first channel's input riser")
    line_end = bias_right

    # supply column: every line from its rail up to its band line
    for net, (low, high) in COLUMN.items():
        rail, line = RAILS[net], lines[net]
        draw.box("Metal4", 0, rail[0], LEFT, rail[1])
        draw.box("Metal3", low, rail[0], high, line[1])
        draw.via("Metal3", "Metal4", low, rail[0], high, rail[1])
        draw.via("Metal3", "Metal4", low, line[0], high, line[1])
        draw.box("Metal4", low, line[0], LEFT + 2 * width if net == "vss" else line_end, line[1])

    # the capacitor's plates: vdd below on Metal5, ib above on TopMetal1
    low, high = COLUMN["vdd"]
    tab = (snap(decoupling.bottom + 1.0), snap(decoupling.bottom + 3.0))
    draw.box("Metal3", low, lines["vdd"][1], high, tab[1])
    draw.via("Metal3", "Metal5", low, tab[0], high, tab[1])
    draw.box("Metal5", low, tab[0], decoupling.left, tab[1])
    low, high = COLUMN["ib"]
    middle = snap(decoupling.center().y)
    draw.box("Metal3", low, lines["ib"][1], high, middle + 1.0)
    draw.via("Metal3", "TopMetal1", low, middle - 1.0, high, middle + 1.0)
    draw.box("TopMetal1", low, middle - 1.0, decoupling.left + 2.0, middle + 1.0)

    # pre-PA input risers up to the top edge
    for name, (left, right_edge) in risers.items():
        draw.box("TopMetal1", left, height - 1.0, right_edge, band_top)
        draw.label("TopMetal1", f"pre_{name}", (left + right_edge) / 2, band_top - 1.0)

    # pins
    for net, (x, y) in pins.items():
        draw.box("Metal5", x - SIGNAL / 2, y - 0.5, x + SIGNAL / 2, band_top)
        draw.label("Metal5", net, x, band_top - 0.5)
    draw.label("Metal5", "sum_p", LEFT + width, 0.5)
    draw.label("Metal5", "sum_n", LEFT + 3 * width, 0.5)
    for net in ("vss", "vdd", "en", "ib"):
        draw.label("Metal4", net, 0.3, sum(RAILS[net]) / 2)
    return top, (right, band_top)


def picture(path):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(Path(pya.Technology.technology_by_name("sg13g2").base_path()) / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 800, 580)


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top, (width, height) = core(layout)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"tx_core: {width:.1f} um by {height:.1f} um, written to {GDS.relative_to(ROOT)}")
    if globals().get("png"):
        picture(ROOT / png)


if __name__ == "__main__":
    main()
