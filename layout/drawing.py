# Drawing steps shared by the layout scripts: boxes, cut arrays, vias, pins and labels, the kit's PCells,
# the sizes read from a block's schematic, and the block's LEF abstract.

import re
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent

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

# least width and spacing of each metal, from the kit's technology LEF
ROUTING = {"Metal1": (0.16, 0.18), "Metal2": (0.2, 0.21), "Metal3": (0.2, 0.21), "Metal4": (0.2, 0.21),
           "Metal5": (0.2, 0.21), "TopMetal1": (1.64, 1.64)}
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}

# schematic sizes

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    number = re.match(r"[-+0-9.eE]+", text).group(0)
    return float(number) * scale.get(text[len(number):len(number) + 1].lower(), 1)


class Schematic:
    """A netlist's subcircuits, read so that every size and connection is taken from the schematic and
    the two can't drift apart. sizes is {subcircuit: {instance: (model, {parameter: text}, nodes)}}."""

    def __init__(self, path):
        self.sizes, self.ports = {}, {}
        lines, inside = [], None
        for line in Path(path).read_text().splitlines():
            line = line.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                inside = self.sizes.setdefault(words[1], {})
                self.ports[words[1]] = [word for word in words[2:] if "=" not in word]
            elif words[0].lower() == ".ends":
                inside = None
            elif inside is not None and words[0][0] in "Xx":
                nodes = [word for word in words[1:] if "=" not in word]
                inside[words[0]] = (nodes[-1], dict(word.split("=", 1) for word in words if "=" in word), nodes[:-1])

    def flatten(self, cell, nets=None, prefix=""):
        """The devices under cell as {path: (model, parameters, nodes on the top cell's nets)}."""
        ports = self.ports[cell]
        nets = nets or dict(zip(ports, ports))
        devices = {}
        for name, (model, parameters, nodes) in self.sizes[cell].items():
            mapped = [nets[node] if node in nets else f"{prefix}{node}" for node in nodes]
            if model in self.sizes:
                devices |= self.flatten(model, dict(zip(self.ports[model], mapped)), f"{prefix}{name}.")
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


def gate_bar(draw, poly_left, poly_right, active):
    """Joins the gate fingers on a poly bar over the active's top edge, up to a Metal2 bar; returns the
    Metal2 bar."""
    top = active.top
    draw.box("GatPoly", poly_left, top + 0.18, poly_right, top + 0.52)
    draw.cuts("Cont", poly_left, top + 0.27, poly_right, top + 0.43, 0.16, 0.2, 0.07, 0.0)
    bar_left = min(poly_left, active.center().x - 0.3)
    bar_right = max(poly_right, active.center().x + 0.3)
    draw.box("Metal1", bar_left, top + 0.22, bar_right, top + 0.81)
    draw.box("Metal2", bar_left, top + 0.52, bar_right, top + 0.81)
    draw.cuts("Via1", bar_left, top + 0.52, bar_right, top + 0.81, 0.19, 0.29, 0.05, 0.05)
    return pya.DBox(bar_left, top + 0.52, bar_right, top + 0.81)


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
        self.gate = gate_bar(draw, poly_left, poly_right, active)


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


# output

def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(layout, gds):
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))


def picture(gds, png, width=800, height=580):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(pya.Technology.technology_by_name("sg13g2").base_path()) / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def draw_cell(name, build, png=None):
    """Draws one block with build(layout), which returns its top cell and extent, into
    build/layout/NAME.gds with its abstract in NAME.lef, and its picture into png when klayout
    is given -rd png=PATH."""
    layout = new_layout()
    top, (width, height) = build(layout)
    gds = ROOT / "build" / "layout" / f"{name}.gds"
    write(layout, gds)
    lef = gds.with_suffix(".lef")
    lef.write_text(abstract(layout, top))
    print(f"{name}: {width:.1f} um by {height:.1f} um, written to {gds.relative_to(ROOT)} and {lef.name}")
    if png:
        picture(gds, ROOT / png)


# abstract

def port_shapes(layout, cell):
    """The metal under each label of the top cell as {net: {metal: Region}}, a whole merged piece
    for each label."""
    ports, owners = {}, {}
    for metal in METALS:
        labels = layout.find_layer(LAYERS[metal][0], LABEL)
        if labels is None:
            continue
        shapes = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
        for text in cell.shapes(labels).each():
            if not text.is_text():
                continue
            net, spot = text.text.string, text.text.position()
            piece = shapes.interacting(pya.Region(pya.Box(spot, spot).enlarged(1, 1)))
            if piece.is_empty():
                raise ValueError(f"{cell.name}: label {net} sits on no {metal}")
            for polygon in piece.each():
                other = owners.setdefault((metal, polygon.to_s()), net)
                if other != net:
                    raise ValueError(f"{cell.name}: labels {other} and {net} sit on one piece of {metal}")
            layers = ports.setdefault(net, {})
            layers[metal] = (layers.get(metal, pya.Region()) + piece).merged()
    return ports


def obstructions(layout, cell, metal, pins):
    """Every shape of one metal outside the pins. Gaps too narrow for a wire of least width between
    two spacings are filled, which merges the shapes and costs the router no track, and the fill is
    kept one spacing clear of the pins so that each pin stays reachable from its open sides."""
    dbu = layout.dbu
    width, space = ROUTING[metal]
    rest = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged() - pins
    reach = round((width / 2 + space) / dbu) - 1
    filled = rest.sized(reach).sized(-reach) - pins.sized(round(space / dbu))
    return (filled + rest).merged()


def lef_shapes(region, dbu, indent):
    lines = []
    for polygon in region.each():
        for part in polygon.decompose_convex(pya.Polygon.PO_any):
            if part.is_box():
                box = part.bbox()
                numbers = (box.left, box.bottom, box.right, box.top)
                lines.append(f"{indent}RECT " + " ".join(f"{n * dbu:.3f}" for n in numbers) + " ;")
            else:
                points = " ".join(f"{p.x * dbu:.3f} {p.y * dbu:.3f}" for p in part.each_point_hull())
                lines.append(f"{indent}POLYGON {points} ;")
    return lines


def abstract(layout, cell):
    """The block's LEF macro: its size from the cell's bounding box, a pin on the metal under each
    label, and obstructions over all other metal."""
    dbu, box, name = layout.dbu, cell.bbox(), cell.name
    ports = port_shapes(layout, cell)
    lines = ["# Generated with the layout by draw_cell in layout/drawing.py; do not edit.",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;",
             f"  ORIGIN {-box.left * dbu:.3f} {-box.bottom * dbu:.3f} ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;", "  SYMMETRY X Y ;"]

    # pins
    for net, layers in ports.items():
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {SUPPLIES.get(net, 'SIGNAL')} ;", "    PORT"]
        for metal, region in layers.items():
            lines += [f"      LAYER {metal} ;"] + lef_shapes(region, dbu, "        ")
        lines += ["    END", f"  END {net}"]

    # obstructions
    blocked = []
    for metal in METALS:
        pins = pya.Region()
        for layers in ports.values():
            pins += layers.get(metal, pya.Region())
        region = obstructions(layout, cell, metal, pins.merged())
        if not region.is_empty():
            blocked += [f"    LAYER {metal} ;"] + lef_shapes(region, dbu, "      ")
    if blocked:
        lines += ["  OBS"] + blocked + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# symmetric layout

def insert(draw, cell, x, y, mirror_x=False, mirror_y=False):
    """Places cell with its origin at (x, y), mirrored left to right (x to -x) and or top to bottom (y to -y)."""
    orientation = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M90,
                   (False, True): pya.DTrans.M0, (True, True): pya.DTrans.R180}[(mirror_x, mirror_y)]
    draw.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(orientation, x, y)))


def part(parameters, share, whole=1):
    """A device's parameters for share of its whole: share fingers of ng for a MOS, or share/whole of
    a resistor's width, so that the parts are parallel copies that LVS merges back."""
    if "ng" in parameters:
        whole = int(parameters["ng"])
        return parameters | {"w": f"{snap(value(parameters['w']) * 1e6 * share / whole, 0.01):g}u", "ng": str(share)}
    return parameters | {"w": f"{snap(value(parameters['w']) * 1e6 * share / whole, 0.01):g}u"}


def twisted_pair(draw, left, right, bottom, top, crossings, width, space=0.4, via_height=1.0):
    """Two vertical Metal5 lines over the x extents left and right, from bottom to top, that swap sides at
    each y in crossings. The line that comes down on the left crosses on a Metal5 bar, and the other
    drops to Metal3 under it, so over two crossings each line spends one on each level."""
    half = width / 2
    ends = {"left": [top], "right": [top]}
    for y in sorted(crossings, reverse=True):
        over, under = snap(y + half + space), snap(y - half - space)
        draw.box("Metal5", left[0], y - half, right[1], y + half)
        draw.via("Metal3", "Metal5", right[0], over, right[1], over + via_height)
        draw.box("Metal3", right[0], y - half, right[1], over + via_height)
        draw.box("Metal3", left[0], y - half, right[1], y + half)
        draw.box("Metal3", left[0], under - via_height, left[1], y + half)
        draw.via("Metal3", "Metal5", left[0], under - via_height, left[1], under)
        ends["left"] += [y - half, under]
        ends["right"] += [over, y + half]
    for side, (x1, x2) in (("left", left), ("right", right)):
        points = ends[side] + [bottom]
        for upper, lower in zip(points[0::2], points[1::2]):
            draw.box("Metal5", x1, lower, x2, upper)


class ShortTransistor:
    """A one-finger PCell MOS too short for the Transistor's bands (under 1 um): the left strip joins the
    left spine and the right strip the right spine on Metal1, with vias up to Metal3 on the spines, and
    the gate ends on a Metal2 bar over the top edge as in Transistor."""

    def __init__(self, draw, model, parameters, x, y, left, right):
        kind = "pmos" if "pmos" in model else "nmos"
        cell = draw.pcell(kind, w=parameters["w"], l=parameters["l"], ng=parameters.get("ng", "1"))
        draw.place(cell, x, y)
        self.active = active = draw.shapes_of(cell, "Activ")[0].moved(x, y)
        strips = sorted((b.moved(x, y) for b in draw.shapes_of(cell, "Metal1")), key=lambda b: b.left)
        poly = draw.shapes_of(cell, "GatPoly")[0].moved(x, y)
        if len(strips) != 2:
            raise ValueError(f"{model} {parameters}: ShortTransistor draws one finger")
        bottom, top = active.bottom, active.top
        draw.box("Metal1", left[0], bottom, strips[0].right, top)
        draw.box("Metal1", strips[1].left, bottom, right[1], top)
        draw.via("Metal1", "Metal3", left[0], bottom, left[1], top)
        draw.via("Metal1", "Metal3", right[0], bottom, right[1], top)

        # gate bar
        self.gate = gate_bar(draw, poly.center().x - 0.2, poly.center().x + 0.2, active)


# power wiring

def pieces(draw, metal, x1, y1, x2, y2):
    """The merged shapes of one metal of the cell, clipped to a rectangle."""
    dbu = draw.layout.dbu
    window = pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(dbu))
    region = pya.Region(draw.cell.begin_shapes_rec(draw.layout.layer(*LAYERS[metal]))).merged() & window
    return [polygon.bbox().to_dtype(dbu) for polygon in region.each()]


def stack(draw, lower, upper, x1, y1, x2, y2):
    """Repeats every shape of the lower metal inside the rectangle on each metal up to upper, joined by cuts."""
    found = pieces(draw, lower, x1, y1, x2, y2)
    for box in found:
        draw.via(lower, upper, box.left, box.bottom, box.right, box.top)
    return found


def cut_count(name, width, height):
    """How many cuts Drawing.via puts in a rectangle for the named cut."""
    _, edge, space, below, above = next(cut for cut in CUTS if cut[0] == name)
    margin = max(below, above)
    columns = int((width - 2 * margin + space) / (edge + space) + 1e-6)
    rows = int((height - 2 * margin + space) / (edge + space) + 1e-6)
    return max(columns, 0) * max(rows, 0)


def via_depth(lower, upper, width, count):
    """The least depth of a via of that width that holds count cuts on every level from lower to upper."""
    depth = 0.0
    for level in range(METALS.index(lower), METALS.index(upper)):
        name, edge, space, below, above = CUTS[level]
        rows = 1
        while cut_count(name, width, 2 * max(below, above) + rows * (edge + space) - space) < count:
            rows += 1
            if rows > 1000:
                raise ValueError(f"{width:.2f} um holds too few {name} cuts for {count}")
        depth = max(depth, 2 * max(below, above) + rows * (edge + space) - space)
    return snap(depth + 0.0049)


def turned_resistor(draw, parameters, x, y):
    """An rppd turned a quarter, its body from (x, y) to the right by l and up by w; returns its left and
    right Metal1 pads."""
    cell = draw.pcell("rppd", w=parameters["w"], l=parameters["l"], b=parameters.get("b", "0"))
    width = value(parameters["w"]) * 1e6
    transform = pya.DTrans(pya.DTrans.R270, x, y + width)
    draw.cell.insert(pya.DCellInstArray(cell.cell_index(), transform))
    pads = sorted((transform * b for b in draw.shapes_of(cell, "Metal1")), key=lambda b: b.left)
    return pads[0], pads[-1]


class Narrow:
    """A one-finger MOS too narrow for Transistor's bands: each strip reaches its own spine on Metal2 and
    rises to it on Via2, with the same gate bar over the top edge. Each device cuts only the half of a spine
    next to it, because neighbours of other widths share the spine and their cut arrays would overlap."""

    def __init__(self, draw, model, parameters, x, y, left, right):
        if parameters.get("ng", "1") != "1":
            raise ValueError(f"Narrow draws one finger, not ng={parameters['ng']}")
        kind = "pmos" if "pmos" in model else "nmos"
        cell = draw.pcell(kind, w=parameters["w"], l=parameters["l"], ng="1")
        draw.place(cell, x, y)
        active = draw.shapes_of(cell, "Activ")[0].moved(x, y)
        self.active = active
        strips = sorted((b.moved(x, y) for b in draw.shapes_of(cell, "Metal1")), key=lambda b: b.left)
        poly = draw.shapes_of(cell, "GatPoly")[0].moved(x, y)
        top, bottom = active.top, active.bottom

        # Each strip's Metal2 runs out to its spine, so both pieces are wider than 0.39 um, and two
        # pieces that face each other along the device's whole width must stand 0.24 um apart (M2.e),
        # not the 0.21 um of M2.b; 0.25 um keeps a grid step in hand. Over a short gate (strips 0.51 um
        # apart at l = 0.13 um) each piece is therefore cut back on its inner side to 0.13 um past its
        # strip's centre, 0.035 um past its Via1 cut. Counted in nm, so that no rounding moves a step.
        apart = round((strips[-1].center().x - strips[0].center().x) * 1000)
        inner = min(140, (apart - 250) // 2 // 5 * 5) / 1000
        if inner < 0.095 + 0.01:
            raise ValueError(f"{model} {parameters}: strips too close for the Metal2 space and the Via1 enclosure")
        for strip, (low, high), (reach_left, reach_right) in (
                (strips[0], (sum(left) / 2, left[1]), (0.14, inner)),
                (strips[-1], (right[0], sum(right) / 2), (inner, 0.14))):
            centre = strip.center().x
            draw.box("Metal1", centre - 0.13, bottom, centre + 0.13, top)
            draw.cuts("Via1", centre - 0.13, bottom, centre + 0.13, top, 0.19, 0.29, 0.035, 0.05)
            draw.box("Metal2", min(low, centre - reach_left), bottom, max(high, centre + reach_right), top)
            draw.cuts("Via2", snap(low), bottom, snap(high), top, 0.19, 0.29, 0.05, 0.05)

        # gate bar
        poly_left, poly_right = min(poly.left, poly.center().x - 0.2), max(poly.right, poly.center().x + 0.2)
        self.gate = gate_bar(draw, poly_left, poly_right, active)


def narrow_row(draw, x, y, entries, clearance=0.4):
    """As row(), for one-finger devices drawn as Narrow."""
    spines, devices, position = [], [], x
    for entry in entries:
        if isinstance(entry, tuple):
            devices.append((entry, position + clearance))
            position += clearance + active_width(draw, *entry[:2]) + clearance
        else:
            spines.append((position, position + entry))
            position += entry
    return spines, [Narrow(draw, *entry[:2], left, y, spines[k], spines[k + 1])
                    for k, (entry, left) in enumerate(devices)]


# small analog blocks routed on a channel

def channel_block(layout, name, devices, ground="vss", supply="vdd", track=0.6, pitch=1.2, spine=0.8, gap=0.5):
    """A cell of small devices routed from the schematic alone, so that a change of sizes or devices
    needs no change of the drawing. MOS stand in one row, NMOS then PMOS in an NWell, each with spines of
    its own; every spine and gate rises on Metal3 into a channel above the row, where each net has a Metal4
    track. Resistors (turned) and MIM capacitors stand above the channel and drop to their tracks on
    Metal5. devices is {name: (model, parameters, nodes)}; returns the cell, the tracks {net: (low, high)},
    the cell's extent (left, bottom, right, top) and the box of the passives over the channel."""
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    mos = [device for device in devices.values() if device[0] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    resistors = [device for device in devices.values() if device[0] == "rppd"]
    capacitors = [device for device in devices.values() if device[0] == "cap_cmim"]
    if len(mos) + len(resistors) + len(capacitors) != len(devices):
        raise ValueError(f"{name}: only MOS, rppd and cap_cmim are drawn on a channel")
    for model, _, nodes in mos:
        bulk = ground if model == "sg13_lv_nmos" else supply
        if nodes[3] != bulk:
            raise ValueError(f"{name}: a {model} with its bulk on {nodes[3]}, not {bulk}")

    # the row: a tie spine, then each device between spines of its own
    verticals = []          # (net, x1, x2, bottom) on Metal3 from the row up to the net's track
    x, segments = 0.0, {}
    for model, bulk in (("sg13_lv_nmos", ground), ("sg13_lv_pmos", supply)):
        group = [device for device in mos if device[0] == model]
        if not group:
            continue
        start = x
        verticals.append((bulk, x, x + spine, -1.4))
        draw.via("Metal1", "Metal3", x, -1.4, x + spine, -0.8)
        x = snap(x + spine + gap)
        for device_model, parameters, nodes in group:
            entries = [spine, (device_model, parameters), spine]
            if parameters.get("ng", "1") == "1":
                spines, (device,) = narrow_row(draw, x, 0, entries)
            else:
                spines, (device,) = row(draw, x, 0, entries)
            for (low, high), net in zip(spines, (nodes[2], nodes[0])):
                bottom = -1.4 if net == bulk else 0
                if net == bulk:
                    draw.via("Metal1", "Metal3", low, -1.4, high, -0.8)
                verticals.append((net, low, high, bottom))
            centre = snap(device.active.center().x)
            draw.via("Metal2", "Metal3", centre - 0.3, device.gate.bottom, centre + 0.3, device.gate.top)
            verticals.append((nodes[1], centre - 0.3, centre + 0.3, device.gate.bottom))
            x = snap(spines[-1][1] + gap)
        segments[model] = (start, snap(x - gap))
        x = snap(x + 2.0)
    tops = [box.top for box in draw.shapes_of(cell, "Metal2")]
    row_top = max(tops) if tops else 0.0
    for model, (low, high) in segments.items():
        tap(draw, "p" if model == "sg13_lv_nmos" else "n", low, -1.4, high, -0.8)
        if model == "sg13_lv_pmos":
            draw.box("NWell", low - 0.6, -1.8, high + 0.6, row_top + 0.8)

    # tracks, in order of first use along the row
    nets = []
    for net, *_ in verticals:
        if net not in nets:
            nets.append(net)
    for _, _, nodes in resistors + capacitors:
        for net in nodes[:2]:
            if net not in nets:
                nets.append(net)
    channel = snap(row_top + 1.0)
    tracks = {net: (snap(channel + k * pitch), snap(channel + k * pitch + track)) for k, net in enumerate(nets)}
    channel_top = snap(channel + len(nets) * pitch)
    for net, low, high, bottom in verticals:
        draw.box("Metal3", low, bottom, high, tracks[net][1])
        draw.via("Metal3", "Metal4", low, tracks[net][0], high, tracks[net][1])

    # passives over the channel in towers
    drops = passive_towers(draw, resistors + capacitors, snap(channel_top + 1.0), max(x - 2.0, 0.0))
    for net, low, high, top in drops:
        draw.box("Metal5", low, tracks[net][0], high, top)
        draw.via("Metal4", "Metal5", low, tracks[net][0], high, tracks[net][1])

    # Every track runs the block's width, so the caller can take any of them out at either side.
    extent = cell.dbbox()
    for net, (low, high) in tracks.items():
        draw.box("Metal4", extent.left, low, extent.right, high)
    passives = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal5"]))) & pya.Region(
        pya.DBox(extent.left, channel_top, extent.right, extent.top).to_itype(layout.dbu))
    return cell, tracks, (extent.left, extent.bottom, extent.right, extent.top), passives.bbox().to_dtype(layout.dbu)


def passive_height(device):
    model, parameters, _ = device
    if model == "rppd":
        return value(parameters["w"]) * 1e6 + 2.4
    return value(parameters["l"]) * 1e6 + 2.8


def passive_width(device):
    model, parameters, _ = device
    if model == "rppd":
        return value(parameters["l"]) * 1e6 + 3.2
    return value(parameters["w"]) * 1e6 + 1.2


def passive_towers(draw, passives, base, limit, gap=2.0, lane=0.8, lane_pitch=1.3):
    """Resistors (turned) and MIM capacitors stacked in towers from base up, in as many towers as keep
    the stack lowest within limit of width. Each terminal leaves on a stub to a lane of Metal5 right of
    its tower and drops down that lane. The lowest stub takes the innermost lane, so every stub crosses
    only lanes whose drops end below it. Returns the drops as (net, left, right, top)."""
    ordered = sorted(passives, key=passive_width, reverse=True)

    def towers_of(count):
        towers = [[] for _ in range(count)]
        for device in ordered:
            min(towers, key=lambda t: sum(passive_height(d) for d in t)).append(device)
        widths = [passive_width(t[0]) + 0.6 + 2 * len(t) * lane_pitch for t in towers if t]
        return towers, sum(widths) + gap * (len(widths) - 1)

    best = None
    for count in range(1, len(ordered) + 1):
        towers, width = towers_of(count)
        height = max(sum(passive_height(d) for d in t) for t in towers)
        if width <= limit and (best is None or height < best[0]):
            best = (height, towers)
    towers = best[1] if best else towers_of(len(ordered))[0]

    drops, x = [], 0.0
    for tower in towers:
        inner = passive_width(tower[0])
        lanes = [snap(x + inner + 0.6 + k * lane_pitch) for k in range(2 * len(tower))]
        y, k = base, 0
        for model, parameters, nodes in tower:
            if model == "rppd":
                width = value(parameters["w"]) * 1e6
                left, right = turned_resistor(draw, parameters, snap(x + 1.6), y)
                # right pad on its own height to the inner lane, left pad over the body to the next
                landing = (right.left, snap(right.right + 1.0))
                draw.via("Metal1", "Metal5", landing[0], right.bottom, landing[1], right.top)
                draw.box("Metal5", landing[0], right.bottom, lanes[k] + lane, right.top)
                drops.append((nodes[1], lanes[k], lanes[k] + lane, right.top))
                landing = (snap(left.left - 1.0), left.right)
                stub = (snap(right.top + 0.6), snap(right.top + 1.4))
                draw.via("Metal1", "Metal5", landing[0], left.bottom, landing[1], left.top)
                draw.box("Metal5", landing[0], left.bottom, landing[1], stub[1])
                draw.box("Metal5", landing[0], stub[0], lanes[k + 1] + lane, stub[1])
                drops.append((nodes[0], lanes[k + 1], lanes[k + 1] + lane, stub[1]))
                y = snap(y + width + 2.4)
            else:
                plate = capacitor(draw, parameters, snap(x + 0.6), snap(y + 0.6))
                # bottom plate on Metal5 to the inner lane, top plate on TopMetal1 to the next
                stub = (snap(plate.bottom + 0.5), snap(plate.bottom + 1.5))
                draw.box("Metal5", plate.right, stub[0], lanes[k] + lane, stub[1])
                drops.append((nodes[1], lanes[k], lanes[k] + lane, stub[1]))
                stub = (snap(plate.bottom + 3.0), snap(plate.bottom + 5.0))
                pad = (snap(lanes[k + 1] + lane / 2 - 1.0), snap(lanes[k + 1] + lane / 2 + 1.0))
                draw.box("TopMetal1", plate.right - 2.0, stub[0], pad[1], stub[1])
                draw.box("Metal5", lanes[k + 1], stub[0], lanes[k + 1] + lane, stub[1])
                draw.cuts("TopVia1", lanes[k + 1], stub[0], lanes[k + 1] + lane, stub[1], 0.42, 0.44, 0.19, 0.42)
                drops.append((nodes[0], lanes[k + 1], lanes[k + 1] + lane, stub[1]))
                y = snap(plate.top + 0.6 + 1.6)
            k += 2
        x = snap(lanes[-1] + lane + gap)
    return drops
