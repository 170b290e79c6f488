# Draws pa_driver with IHP's PCells into build/layout/pa_driver.gds (klayout -zz -r layout/pa_driver.py, from the
# project root); with -rd png=doc/pa_driver_layout.png it also generates that picture of the layout.

import math
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (CUTS, Drawing, METALS, ROOT, Schematic, active_width, capacitor, draw_cell, find,  # noqa: E402
                     narrow_row, pieces, resistor, row, snap, stack, tap, turned_resistor, value, via_depth)

DEVICES = Schematic(ROOT / "netlist" / "pa_driver.spice").flatten("pa_driver")

# currents in mA, and what a um of Metal2 to TopMetal1 and one cut may carry
DENSITY = 2.0
PER_CUT = 0.4
SIDE = 12.0         # one half's bias current
PEAK = 20.0         # output current at the crest of the swing

SIGNAL = 1.0
GAP = 0.6
TOP_GAP = 1.64      # TopMetal1 space
# TopVia1 arrays are drawn 0.44 apart, not at the 0.42 minimum, because Drawing.cuts snaps every cut to the
# 5 nm grid on its own and two neighbours can come out 0.415 apart.
TOP_CUT = (0.42, 0.44, 0.42, 0.42)
RAILS = [("vdd", 2.0), ("en", SIGNAL), ("ib", SIGNAL), ("vss", 2 * SIDE / DENSITY)]   # bottom to top

# band metals: the bottom device's bands on Metal3 and Metal4, the cascode's up to Metal5 for the peaks
BOTTOM_LAYERS = 2
CASCODE_LAYERS = 3


def rails():
    lines, y = {}, 0.0
    for net, width in RAILS:
        lines[net] = (snap(y), snap(y + width))
        y += width + GAP
    return lines


def side(polarity):
    """The devices of one half, by role."""
    gate, out, mid = f"gate_{polarity}", f"out_{polarity}", f"mid_{polarity}"
    return {
        "bottom": find(DEVICES, "sg13_lv_nmos", d=mid, g=gate, s="vss"),
        "cascode": find(DEVICES, "sg13_lv_nmos", d=out, g="en", s=mid),
        "coupling": find(DEVICES, "cap_cmim", plus=f"in_{polarity}", minus=gate),
        "bias": find(DEVICES, "rppd", plus="ib", minus=gate),
        "load": find(DEVICES, "rppd", plus=out, minus=f"pk_{polarity}"),
    }


def checked_half():
    positive, negative = side("p"), side("n")
    for role in positive:
        if positive[role][1] != negative[role][1]:
            raise RuntimeError(f"the halves differ in {role}: {positive[role][1]} against {negative[role][1]}; "
                               "the layout mirrors one half")
    return {role: device[1] for role, device in positive.items()}


def micron(parameters, key):
    return value(parameters[key]) * 1e6


def check_bands(draw, device, layers, current):
    """Fails when the bands of one net cannot carry its share of the current."""
    bands = pieces(draw, "Metal3", device.active.left, device.active.bottom, device.active.right, device.active.top)
    share = current / (len(bands) / 2)
    least = min(band.height() for band in bands)
    if least * layers * DENSITY < share:
        raise RuntimeError(f"bands of {least:.2f} um on {layers} metals carry less than {share:.1f} mA")


# one half, drawn as the p side with the axis on its right edge

def half(layout, sizes, plan):
    cell = layout.create_cell("pa_half")
    draw = Drawing(layout, cell)
    lines, axis, y = rails(), plan["axis"], plan["row_y"]
    bottom_size, cascode_size = sizes["bottom"], sizes["cascode"]

    # bottom device and cascode in one row, the output spine toward the axis
    source_width = SIDE / (BOTTOM_LAYERS * DENSITY)
    out_width = snap(math.ceil(PEAK / (CASCODE_LAYERS * DENSITY) / 0.2) * 0.2)
    entries = [source_width, ("sg13_lv_nmos", bottom_size), source_width, ("sg13_lv_nmos", cascode_size), out_width]
    spines, (bottom, cascode) = row(draw, plan["row_x"], y, entries)
    vss_spine, mid_spine, out_spine = spines
    gate_top, cascode_top = bottom.active.top, cascode.active.top
    top = max(gate_top, cascode_top)

    # Bands are stacked between the spines only, and the spines' cuts are set back from their edges by
    # the cut space. The two devices' bands overlap inside the shared spine when their fingers differ,
    # and cut arrays laid over the merged outline there would overlap.
    for device, (left, right), layers, current in ((bottom, (vss_spine, mid_spine), BOTTOM_LAYERS, SIDE),
                                                   (cascode, (mid_spine, out_spine), CASCODE_LAYERS, PEAK)):
        stack(draw, "Metal3", METALS[1 + layers], left[1], device.active.bottom, right[0], device.active.top)
        check_bands(draw, device, layers, current)

    # spines
    vss_rail = lines["vss"]
    for spine, low, high, upper in ((vss_spine, vss_rail[0], gate_top, "Metal4"), (mid_spine, y, top, "Metal5"),
                                    (out_spine, plan["load_y"], cascode_top, "Metal5")):
        for level in METALS[2:METALS.index(upper) + 1]:
            draw.box(level, spine[0], low, spine[1], high)
        for level in range(2, METALS.index(upper)):
            name, edge, space, _, _ = CUTS[level]
            draw.cuts(name, spine[0], low, spine[1], high, edge, space, 0.05 + space, 0.05)

    # substrate tie under the row
    tap(draw, "p", vss_spine[0], y - 1.4, cascode.active.right, y - 0.8)
    draw.via("Metal1", "Metal3", vss_spine[0], y - 1.4, vss_spine[1], y - 0.8)

    # gate: bias resistor beside it, coupling capacitor over it
    bias_width = micron(sizes["bias"], "w")
    bias_x = snap(vss_spine[0] - 1.0 - bias_width)
    low, high = resistor(draw, sizes["bias"], bias_x, snap(gate_top + 0.38 - micron(sizes["bias"], "l")))
    draw.box("Metal1", high.left, gate_top + 0.22, bottom.gate.left + 0.5, gate_top + 0.81)
    draw.via("Metal1", "Metal3", low.left - 0.07, low.bottom - 0.3, low.right + 0.07, low.top)
    ib_rail = lines["ib"]
    draw.box("Metal3", low.left - 0.07, ib_rail[0], low.right + 0.07, low.top)
    draw.via("Metal3", "Metal4", low.left - 0.07, ib_rail[0], low.right + 0.07, ib_rail[1])

    centre = bottom.active.center().x
    if abs(centre - plan["gate_x"]) > 0.01:
        raise RuntimeError("the bottom device is not where the plan put it")
    draw.via("Metal2", "Metal5", centre - 0.5, gate_top + 0.52, centre + 0.5, gate_top + 1.52)
    plate = capacitor(draw, sizes["coupling"], plan["coupling_x"], plan["coupling_y"])
    draw.box("Metal5", centre - 0.5, gate_top + 0.52, centre + 0.5, plate.bottom + 1.0)
    pin_x, tab = plate.center().x, min(2.0, snap(plate.width() / 2 - 0.6))
    draw.box("TopMetal1", pin_x - tab, plate.top - 2.0, pin_x + tab, plan["height"])

    # cascode gate bar on to the axis, where it meets the other half's
    draw.box("Metal2", cascode.gate.right - 0.5, cascode_top + 0.52, axis, cascode_top + 0.81)

    # load resistor with its output pad under the output spine, output and peaking pins below on TopMetal1
    load_y = plan["load_y"]
    pk_pad, out_pad = turned_resistor(draw, sizes["load"], snap(out_spine[0] - micron(sizes["load"], "l")), load_y)
    cuts = math.ceil(PEAK / PER_CUT)
    depth = via_depth("Metal1", "Metal3", out_pad.height(), cuts)
    draw.via("Metal1", "Metal3", out_pad.left, out_pad.bottom, out_pad.left + depth, out_pad.top)
    edge, space, margin, _ = TOP_CUT
    per_column = int((out_pad.height() - 2 * margin + space) / (edge + space) + 1e-6)
    top_depth = snap(2 * margin + math.ceil(cuts / per_column) * (edge + space) - space + 0.0049)
    wire = PEAK / DENSITY
    out_pin = (out_spine[0], snap(out_spine[0] + wire))
    draw.box("Metal5", out_pin[0], out_pad.bottom, out_pin[0] + top_depth, out_pad.top)
    draw.cuts("TopVia1", out_pin[0], out_pad.bottom, out_pin[0] + top_depth, out_pad.top, *TOP_CUT)
    draw.box("TopMetal1", out_pin[0], 0, out_pin[1], out_pad.top)

    pk_right = min(pk_pad.right, snap(out_pin[0] - TOP_GAP))
    reach = max(via_depth("Metal1", "Metal5", pk_pad.height(), cuts), pk_pad.right - pk_right + top_depth)
    draw.via("Metal1", "Metal5", snap(pk_pad.right - reach), pk_pad.bottom, pk_pad.right, pk_pad.top)
    draw.cuts("TopVia1", snap(pk_pad.right - reach), pk_pad.bottom, pk_right, pk_pad.top, *TOP_CUT)
    pk_pin = (snap(pk_right - wire), pk_right)
    draw.box("TopMetal1", pk_pin[0], 0, pk_pin[1], pk_pad.top)

    for name, box in (("Via1", (out_pad.left, out_pad.bottom, out_pad.left + depth, out_pad.top)),
                      ("Via2", (out_pad.left, out_pad.bottom, out_pad.left + depth, out_pad.top)),
                      ("TopVia1", (out_pin[0], out_pad.bottom, out_pin[0] + top_depth, out_pad.top)),
                      ("TopVia1", (pk_pad.right - reach, pk_pad.bottom, pk_right, pk_pad.top))):
        if len(pieces(draw, name, *box)) < cuts:
            raise RuntimeError(f"fewer than {cuts} {name} cuts on an output")
    if out_pin[1] + TOP_GAP > plan["column"][0] + 1e-6:
        raise RuntimeError("the output pin runs into the axis column")
    return cell, {"in": pin_x, "out": sum(out_pin) / 2, "pk": sum(pk_pin) / 2, "gate_bar": cascode_top + 0.52}


# bias diode, its switch and the enable inverter, on the axis between the coupling capacitors

BIAS_ROLES = [("pull_up", "sg13_lv_pmos", "en_b", "en"), ("pull_down", "sg13_lv_nmos", "en_b", "en"),
              ("switch", "sg13_lv_nmos", "ib", "en_b"), ("diode", "sg13_lv_nmos", "ib", "ib")]


def bias_entries():
    found = {role: find(DEVICES, model, d=drain, g=gate) for role, model, drain, gate in BIAS_ROLES}
    return [1.0, found["pull_up"], SIGNAL, found["pull_down"], 1.0, found["switch"], SIGNAL, found["diode"], 1.0]


def bias_span(draw):
    return sum(e if not isinstance(e, tuple) else active_width(draw, *e[:2]) + 0.8 for e in bias_entries())


def bias_devices(draw, x, y, en_line):
    lines = rails()
    spines, (pull_up, pull_down, switch, diode) = narrow_row(draw, x, y, bias_entries())
    vdd_spine, enb_spine, vss_left, ib_spine, vss_right = spines
    highest = max(device.active.top for device in (pull_up, pull_down, switch, diode))

    tap(draw, "n", vdd_spine[0], y - 1.4, enb_spine[0] - 0.2, y - 0.8)
    tap(draw, "p", enb_spine[1] + 0.2, y - 1.4, vss_right[1], y - 0.8)
    draw.box("NWell", pull_up.active.left - 0.6, y - 1.8, pull_up.active.right + 0.6, pull_up.active.top + 1.2)
    draw.via("Metal1", "Metal3", vdd_spine[0], y - 1.4, vdd_spine[1], y - 0.8)
    for spine in (vss_left, vss_right):
        draw.via("Metal1", "Metal3", spine[0], y - 1.4, spine[1], y - 0.8)

    # spines down to their rails
    for spine, net in ((vdd_spine, "vdd"), (vss_left, "vss"), (ib_spine, "ib"), (vss_right, "vss")):
        rail = lines[net]
        top = max(highest, diode.gate.top) if net == "ib" else highest
        draw.box("Metal3", spine[0], rail[0], spine[1], top)
        draw.via("Metal3", "Metal4", spine[0], rail[0], spine[1], rail[1])

    # diode gate on its drain
    draw.box("Metal2", ib_spine[0], diode.gate.bottom, diode.gate.right, diode.gate.top)
    draw.via("Metal2", "Metal3", sum(ib_spine) / 2, diode.gate.bottom, ib_spine[1], diode.gate.top)

    # en on Metal4 over the row to its line, en_b above it to the switch
    en_y = (snap(highest + 1.6), snap(highest + 2.6))
    enb_y = (snap(en_y[1] + GAP), snap(en_y[1] + GAP + SIGNAL))
    for device in (pull_up, pull_down):
        centre = device.active.center().x
        draw.via("Metal2", "Metal3", centre - 0.4, device.gate.bottom, centre + 0.4, device.gate.top)
        draw.box("Metal3", centre - 0.4, device.gate.bottom, centre + 0.4, en_y[1])
        draw.via("Metal3", "Metal4", centre - 0.4, en_y[0], centre + 0.4, en_y[1])
    draw.box("Metal4", en_line[0], en_y[0], pull_down.active.center().x + 0.4, en_y[1])
    draw.box("Metal3", en_line[0], lines["en"][0], en_line[1], en_y[1])
    draw.via("Metal3", "Metal4", en_line[0], en_y[0], en_line[1], en_y[1])
    draw.via("Metal3", "Metal4", en_line[0], lines["en"][0], en_line[1], lines["en"][1])

    centre = switch.active.center().x
    draw.via("Metal2", "Metal3", centre - 0.4, switch.gate.bottom, centre + 0.4, switch.gate.top)
    draw.box("Metal3", centre - 0.4, switch.gate.bottom, centre + 0.4, enb_y[1])
    draw.via("Metal3", "Metal4", centre - 0.4, enb_y[0], centre + 0.4, enb_y[1])
    draw.box("Metal4", enb_spine[0], enb_y[0], centre + 0.4, enb_y[1])
    draw.box("Metal3", enb_spine[0], y, enb_spine[1], enb_y[1])
    draw.via("Metal3", "Metal4", enb_spine[0], enb_y[0], enb_spine[1], enb_y[1])
    return vdd_spine[0], enb_y[1]


# whole driver

def plan_of(layout, sizes):
    """Places from the sizes: the row is packed toward the axis, each coupling capacitor sits over its gate
    with the bias devices between the two, and the cascode gate's capacitor stands in the axis column
    beside the cascodes."""
    scratch = Drawing(layout, layout.create_cell("scratch"))
    lines = rails()
    decoupling = find(DEVICES, "cap_cmim", plus="en", minus="vss")[1]
    decoupling_w, decoupling_l = micron(decoupling, "w"), micron(decoupling, "l")
    coupling_w, coupling_l = micron(sizes["coupling"], "w"), micron(sizes["coupling"], "l")

    def height(parameters):
        cell = scratch.pcell("nmos", w=parameters["w"], l=parameters["l"], ng=parameters.get("ng", "1"))
        return scratch.shapes_of(cell, "Activ")[0].height()

    bottom_height, cascode_height = height(sizes["bottom"]), height(sizes["cascode"])
    bias_height = max(height(entry[1]) for entry in bias_entries() if isinstance(entry, tuple))
    bottom_width = active_width(scratch, "sg13_lv_nmos", sizes["bottom"])
    source_width = SIDE / (BOTTOM_LAYERS * DENSITY)
    out_width = snap(math.ceil(PEAK / (CASCODE_LAYERS * DENSITY) / 0.2) * 0.2)
    row_width = (2 * source_width + out_width + bottom_width
                 + active_width(scratch, "sg13_lv_nmos", sizes["cascode"]) + 1.6)
    left_margin = 1.0 + micron(sizes["bias"], "w") + 1.0
    wire = PEAK / DENSITY
    gap_half = bias_span(scratch) / 2 + 3.1 + 1.0
    column_half = max(decoupling_w / 2 + 0.6 + TOP_GAP, gap_half)
    layout.delete_cell(scratch.cell.cell_index())

    # axis: wide enough for the capacitor row above and for the device row with its column below
    level_a = 0.6 + coupling_w + 1.2 + gap_half
    level_b = left_margin + row_width - out_width + wire + column_half
    axis = snap(max(level_a, level_b))
    row_x = snap(axis - column_half - wire + out_width - row_width)
    gate_x = row_x + source_width + 0.4 + bottom_width / 2

    # coupling capacitor next to the bias column, or centred over the gate when too small to reach it
    coupling_x = snap(axis - gap_half - 0.6 - coupling_w)
    if not coupling_x + 1.0 < gate_x < coupling_x + coupling_w - 1.0:
        coupling_x = snap(gate_x - coupling_w / 2)
    if coupling_w < 2.0 or coupling_x + coupling_w + 0.6 > axis - gap_half + 1e-6:
        raise RuntimeError("no place for a coupling capacitor over its gate")

    load_y = snap(lines["vss"][1] + 1.0)
    row_y = snap(max(load_y + micron(sizes["load"], "w") + 2.6,
                     lines["vss"][1] + decoupling_l + 2.0 - cascode_height))
    top = row_y + max(bottom_height, cascode_height)
    coupling_y = snap(top + 4.0)
    bias_y = snap(top + 4.4)
    return {"axis": axis, "row_x": row_x, "row_y": row_y, "top": top, "load_y": load_y, "gate_x": gate_x,
            "coupling_x": coupling_x, "coupling_y": coupling_y,
            "height": snap(max(coupling_y + coupling_l + 1.2, bias_y + bias_height + 5.2)),
            "column": (snap(axis - decoupling_w / 2 - 0.6), snap(axis + decoupling_w / 2 + 0.6)),
            "decoupling": decoupling, "bias_y": bias_y, "cascode_top": row_y + cascode_height}


def driver(layout):
    sizes = checked_half()
    plan = plan_of(layout, sizes)
    cell, pins = half(layout, sizes, plan)
    axis, top, height = plan["axis"], plan["top"], plan["height"]
    width = 2 * axis

    root = layout.create_cell("pa_driver")
    draw = Drawing(layout, root)
    root.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R0, 0, 0)))
    root.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, width, 0)))

    # rails
    lines = rails()
    for net, (low, high) in lines.items():
        draw.box("Metal4", 0, low, width, high)

    # bias devices, their en line down through the cascode gate bar to its rail
    bias_x = snap(axis - bias_span(draw) / 2)
    en_line = (snap(bias_x - 2.6), snap(bias_x - 1.6))
    _, bias_top = bias_devices(draw, bias_x, plan["bias_y"], en_line)
    if bias_top + 1.0 > height:
        raise RuntimeError("the bias devices stand above the cell's top edge")

    # cascode gate capacitor in the axis column, its plate on the vss rail and its top to the gate bar
    decoupling = plan["decoupling"]
    size_w, size_l = micron(decoupling, "w"), micron(decoupling, "l")
    mim = capacitor(draw, decoupling, snap(axis - size_w / 2), snap(plan["cascode_top"] - 0.5 - size_l))
    vss_rail = lines["vss"]
    draw.box("Metal5", mim.left - 0.6, vss_rail[0], mim.right + 0.6, mim.bottom)
    draw.cuts("Via4", mim.left - 0.6, vss_rail[0], mim.right + 0.6, vss_rail[1], 0.19, 0.29, 0.05, 0.05)
    drop = (snap(en_line[0] - 0.5), snap(en_line[1] + 0.5))
    if size_w < 4.4:
        raise RuntimeError("the cascode gate capacitor is too narrow for its top plate's riser")
    riser = snap(min(max(drop[0], mim.left + 0.6), mim.right - 0.6 - 2.0))
    stack_y = (pins["gate_bar"], snap(top + 2.2))
    column = (min(plan["column"][0], drop[0]), max(plan["column"][1], drop[1]))
    draw.box("Metal2", column[0], stack_y[0], column[1], stack_y[0] + 0.29)
    draw.via("Metal2", "TopMetal1", drop[0], stack_y[0], drop[1], stack_y[1])
    draw.box("TopMetal1", min(riser, drop[0]), mim.top - 2.0, max(riser + 2.0, drop[1]), stack_y[1])

    # pins
    for polarity, mirror in (("p", False), ("n", True)):
        def at(x):
            return width - x if mirror else x
        draw.label("TopMetal1", f"in_{polarity}", at(pins["in"]), height - 0.5)
        draw.label("TopMetal1", f"out_{polarity}", at(pins["out"]), 0.5)
        draw.label("TopMetal1", f"pk_{polarity}", at(pins["pk"]), 0.5)
    for net, (low, high) in lines.items():
        draw.label("Metal4", net, 0.3, (low + high) / 2)
    return root, (width, height)


if __name__ == "__main__":
    draw_cell("pa_driver", driver, globals().get("png"))
