#!/usr/bin/env python3
"""Block benches and the chain's gain and compression at every crossing, gathered into one table."""

import argparse
import csv
import hashlib
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "bench/crossings.toml"
OUT = Path("build/crossings")

# figures tabulated for each bench, in order
FIGURES = {
    "bias_tree": ["i_loi_ua", "i_loq_ua", "i_pa_ua", "i_pre_ua", "i_rx_ua", "pre_sink_headroom_mv", "settle_ns"],
    "lo_buffer": ["lo_high_v", "lo_low_v", "lo_swing_v"],
    "held_chain": ["gate_on_v", "gate_off_v", "ron_ohm", "roff_kohm", "mixer_path_2g_db",
                   "i_inverter_ma", "sum_level_v", "pre_gain_100m_db", "pre_gain_2g_db",
                   "pre_gain_5g_db", "i_pa_ma", "pa_headroom_mv", "pa_gain_2g_db"],
    "gain_2g": ["gain_db", "rx_gain_db", "rx_image_dbc"],
    "compression": ["op1db_dbm", "gain_ss_db", "headroom_mv", "rx_ip1db_dbm", "rx_gain_ss_db"],
}

LONG = ("compression", "gain_2g")

# what each bench simulates, for the tables
SOURCE = {
    "bias_tree": "schematic transistors",
    "lo_buffer": "extracted LO buffers into the extracted core",
    "held_chain": "the core from its schematic pieces, the PA driver extracted",
    "gain_2g": "extracted core, LO buffers and PA driver, the other blocks schematic",
    "compression": "extracted core, LO buffers and PA driver, the other blocks schematic",
}

# sign-off corners run beside the crossings, for comparison
REFERENCE = ["tt", "fast"]

FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


def load(config):
    with open(config, "rb") as file:
        return tomllib.load(file)


def crossings(config):
    return [corner["name"] for corner in load(config).get("corner", [])]


def decks(config):
    """Deck of every bench, through the chain of included files."""
    found = {}
    while config:
        settings = load(config)
        for bench in settings.get("bench", []):
            found.setdefault(bench["name"], bench.get("deck", bench.get("command", "")))
        config = settings.get("include")
    return found


def design_state():
    """Commit, and a digest of every file that the runs read."""
    commit = subprocess.run(["git", "rev-parse", "HEAD"], stdout=subprocess.PIPE,
                            text=True).stdout.strip()
    files = sorted(Path("netlist").glob("*.spice")) + sorted(Path("bench").glob("*.sp*"))
    files += sorted(Path("bench/blocks").glob("*.sp")) + [Path(CONFIG)]
    files += sorted(Path("signoff").glob("*.toml")) + sorted(Path("layout").glob("*.py"))
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.as_posix().encode())
        digest.update(path.read_bytes() if path.exists() else b"missing")
    changed = subprocess.run(["git", "status", "--porcelain", "--", *map(str, files)],
                             stdout=subprocess.PIPE, text=True).stdout.split("\n")
    return commit, digest.hexdigest()[:16], [line for line in changed if line]


def log_path(corner, bench):
    return OUT / "logs" / f"{corner}.{bench}.log"


# runs

def simulate(corner, bench):
    start = time.monotonic()
    folder = OUT / "runs" / f"{corner}.{bench}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    log_path(corner, bench).write_text(
        f"{done.stdout}\nexit {done.returncode}\nwall {seconds:.1f} s\n")
    print(f"{corner} {bench}: exit {done.returncode}, {seconds:.0f} s", flush=True)


def run_all(runs, jobs):
    """Each run has a folder of its own, so runs of one bench may overlap."""
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda run: simulate(*run), runs))


# figures from the logs

def read_run(corner, bench):
    """Figures of one run by name, or the reason that it has none.

    signoff exits with 1 when a figure misses one of the specification's rows, so exit 1
    with a whole line of figures is a result. Anything else, or a line that does not
    parse, is a failed run."""
    path = log_path(corner, bench)
    if not path.exists():
        return None, "not run"
    text = path.read_text()
    exit_line = re.search(r"^exit (-?\d+)$", text, re.MULTILINE)
    prefix = f"{bench} {corner}: "
    line = next((line for line in text.splitlines() if line.startswith(prefix)), None)
    if exit_line is None or exit_line.group(1) not in ("0", "1") or line is None:
        return None, "failed"
    figures = {}
    for item in line[len(prefix):].split(", "):
        match = FIGURE.match(item)
        if not match:
            return None, "failed"
        figures[match.group(1)] = match.group(2)
    return figures, None


def cell(figures, reason, name):
    if figures is None:
        return reason
    value = figures.get(name)
    if value is None:
        return "no value"
    try:
        number = float(value)
    except ValueError:
        return "no value"
    return f"{number:.4g}" if math.isfinite(number) else "no value"


def collect(corners, benches):
    rows = []
    for bench in benches:
        for corner in corners:
            figures, reason = read_run(corner, bench)
            for name in FIGURES[bench]:
                rows.append((bench, corner, name, cell(figures, reason, name)))
    return rows


# tables

def write_csv(rows):
    with open(OUT / "figures.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["bench", "corner", "figure", "value"])
        writer.writerows(rows)


def rst_table(header, body):
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def row(line):
        return " ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()

    return "\n".join([rule, row(header), rule] + [row(line) for line in body] + [rule])


def write_tables(rows, corners, benches):
    value = {(bench, corner, name): text for bench, corner, name, text in rows}
    deck = decks(CONFIG)
    markdown, rst = [], []
    for bench in benches:
        names = FIGURES[bench]
        body = [[corner] + [value[bench, corner, name] for name in names] for corner in corners]
        source = deck.get(bench, "unknown")
        command = f"signoff sim {CONFIG} {bench} --corner RUN"

        markdown.append(f"### {bench}\n")
        markdown.append(f"Deck {source}, run as `{command}`; {SOURCE[bench]}.\n")
        markdown.append("| run | " + " | ".join(names) + " |")
        markdown.append("|---" * (len(names) + 1) + "|")
        markdown += ["| " + " | ".join(line) + " |" for line in body]
        markdown.append("")

        rst.append(f"{bench}\n{'~' * len(bench)}\n")
        rst.append(f"Deck ``{source}``, run as ``{command}``; {SOURCE[bench]}.\n")
        rst.append(rst_table(["run"] + [f"``{name}``" for name in names], body))
        rst.append("")

    (OUT / "table.md").write_text("\n".join(markdown))
    (OUT / "table.rst").write_text("\n".join(rst))
    print("\n".join(markdown))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once (default 4)")
    parser.add_argument("--collect", action="store_true",
                        help="only rebuild the tables from the logs of the last run")
    parser.add_argument("--bench", action="append", choices=list(FIGURES),
                        help="only these benches (default: all)")
    options = parser.parse_args(argv)

    corners = REFERENCE + crossings(CONFIG)
    benches = options.bench or list(FIGURES)
    (OUT / "logs").mkdir(parents=True, exist_ok=True)

    # longest benches first, so that the other lane takes the short ones meanwhile
    changed = False
    if not options.collect:
        before = design_state()
        order = sorted(benches, key=lambda bench: bench not in LONG)
        run_all([(corner, bench) for bench in order for corner in corners], options.jobs)
        after = design_state()
        lines = [f"commit {before[0]} at start, {after[0]} at end",
                 f"inputs {before[1]} at start, {after[1]} at end"]
        lines += [f"uncommitted: {line}" for line in before[2]]
        (OUT / "design.txt").write_text("\n".join(lines) + "\n")
        changed = before[1] != after[1]

    rows = collect(corners, benches)
    write_csv(rows)
    write_tables(rows, corners, benches)

    missing = sum(1 for row in rows if row[3] in ("failed", "no value", "not run"))
    if missing:
        print(f"{missing} figures failed or missing; see {OUT}/logs", file=sys.stderr)
    if changed:
        print("the design changed during the run, so its figures mix two designs",
              file=sys.stderr)
    return 1 if missing or changed else 0


if __name__ == "__main__":
    sys.exit(main())
