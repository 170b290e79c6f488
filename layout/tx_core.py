# Draws tx_core with IHP's PCells into build/layout/tx_core.gds (klayout -zz -r layout/tx_core.py, from the
# project root); with -rd png=doc/tx_core_layout.png it also generates that picture of the layout.

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (Drawing, ROOT, Schematic, active_width, capacitor, draw_cell, find, resistor, row,  # noqa: E402
                     snap, tap, value)

SCHEMATIC = Schematic(ROOT / "netlist" / "tx_core.spice")
SIZES = SCHEMATIC.sizes
flatten = SCHEMATIC.flatten

# routing widths in um, from 2 mA/um on Metal2 to Metal5 and 0.4 mA a via
RAIL = 7.0          # vdd and vss, 12 mA for the four inverters
SUPPLY = 2.0        # one inverter's 3 mA
SIGNAL = 1.0
TRACK = 1.0         # baseband buses, and the slot of each track above the switch row
OUTPUT_TRACK = 0.6  # mixer output buses
LO_TRACK = 0.3      # LO buses and the vss tracks around them, narrow for the LO load
PITCH = 2.0
GAP = 0.6           # between wide wires of different nets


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


if __name__ == "__main__":
    draw_cell("tx_core", core, globals().get("png"))
