#!/usr/bin/env python3
"""Place and route the wake-up sequencer with the stock flow, then time it at slow and fast."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import orfs
from orfs import FlowError

DERATE_PCT = 5
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
RESULT_LINE = re.compile(
    r"^result: setup (\S+) hold (\S+) gate_setup (\S+) gate_hold (\S+) worst (\S+)$", re.M)
DERATE_LINE = re.compile(r"^derate: early (\S+) late (\S+)$", re.M)


def instance(netlist, name):
    """Cell and pin connections of one instance in a flat Verilog netlist."""
    match = re.search(r"^\s*(\w+)\s+" + re.escape(name) + r"\s*\((.*?)\);", netlist, re.M | re.S)
    if not match:
        raise FlowError(f"instance {name} is missing from the final netlist")
    pins = dict(re.findall(r"\.(\w+)\(\s*([^)\s]+)\s*\)", match.group(2)))
    return match.group(1), pins, " ".join(match.group(0).split())


def check_clock_gate(netlist_path):
    """The OR-type clock gate must survive as sg13g2_or2_1 with clk alone on it."""
    netlist = netlist_path.read_text()
    gate_cell, gate_pins, gate_text = instance(netlist, "clock_gate")
    nor_cell, nor_pins, nor_text = instance(netlist, "clock_gate_enable")
    print(f"final netlist: {gate_text}")
    print(f"final netlist: {nor_text}")
    if gate_cell != "sg13g2_or2_1" or gate_pins.get("A") != "clk":
        raise FlowError(f"clock_gate is {gate_cell} {gate_pins}, not sg13g2_or2_1 with clk on A")
    if nor_cell != "sg13g2_nor2_1" or nor_pins.get("Y") != gate_pins.get("B"):
        raise FlowError(f"clock_gate_enable is {nor_cell} {nor_pins}, not the NOR on the gate's B")

    # A buffer on clk would toggle while the sequencer idles.
    loads = re.findall(r"\.\w+\(\s*clk\s*\)", netlist)
    if len(loads) != 1:
        raise FlowError(f"clk reaches {len(loads)} pins in the final netlist, not clock_gate/A alone")


def route_violations(work):
    metrics_path = orfs.logs_dir(work) / "5_2_route.json"
    report_path = orfs.reports_dir(work) / "5_route_drc.rpt"
    if not metrics_path.is_file() or not report_path.is_file():
        raise FlowError(f"{metrics_path} or {report_path} is missing")
    metrics = json.loads(metrics_path.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError(f"{metrics_path} has no detailed-routing violation count")
    count = int(metrics["detailedroute__route__drc_errors"])
    listed = len(re.findall(r"^\s*violation type:", report_path.read_text(), re.M))
    if listed != count:
        raise FlowError(f"{report_path} lists {listed} violations, the metrics {count}")
    return count


def corner_timing(work, corner):
    results = orfs.results_dir(work)
    inputs = {
        "TIMING_LIBERTY": orfs.kit_path("libs.ref", "sg13g2_stdcell", "lib", CORNER_LIBERTY[corner]),
        "TIMING_NETLIST": results / "6_final.v",
        "TIMING_SPEF": results / "6_final.spef",
        "TIMING_SDC": orfs.FLOW_DIR / "constraint.sdc",
    }
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    environment = dict(os.environ, TIMING_DERATE=str(DERATE_PCT),
                       **{name: str(path) for name, path in inputs.items()})

    log_path = work / f"timing_{corner}.log"
    status = orfs.run_logged(["sta", "-no_init", "-exit", str(orfs.FLOW_DIR / "timing.tcl")],
                             log_path, environment)
    text = log_path.read_text()
    result = RESULT_LINE.search(text)
    derate = DERATE_LINE.search(text)
    if status != 0 or not result or not derate:
        raise FlowError(f"OpenSTA at {corner} ended with status {status} and no result, see {log_path}")

    setup, hold, gate_setup, gate_hold, worst = (float(value) for value in result.groups())
    early, late = (float(value) for value in derate.groups())
    if abs(early - (1 - DERATE_PCT / 100)) > 1e-9 or abs(late - (1 + DERATE_PCT / 100)) > 1e-9:
        raise FlowError(f"OpenSTA at {corner} applied a derate of {early} and {late}")
    print(f"{corner} corner: setup {setup:.3f} ns, hold {hold:.3f} ns, clock gate enable "
          f"{gate_setup:.3f} ns before clk falls and {gate_hold:.3f} ns after it rises")
    return worst, (late - 1) * 100


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default="build/flow", type=Path,
                        help="folder for every ORFS and OpenSTA output (default build/flow)")
    work = parser.parse_args().out.resolve()

    try:
        seconds = orfs.run_orfs(work, "finish", "orfs.log")
        print(f"ORFS finished in {seconds:.0f} s, outputs in {work}")
        check_clock_gate(orfs.results_dir(work) / "6_final.v")
        violations = route_violations(work)
        slow, slow_derate = corner_timing(work, "slow")
        fast, fast_derate = corner_timing(work, "fast")
        if abs(slow_derate - fast_derate) > 1e-9:
            raise FlowError(f"derates differ between corners: {slow_derate} and {fast_derate}")
    except FlowError as error:
        orfs.fail(str(error))

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    print(f"derate_pct = {slow_derate:.4g}")


if __name__ == "__main__":
    main()
