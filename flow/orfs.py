"""Shared calls into the stock OpenROAD flow (ORFS) for the wake-up sequencer."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
DESIGN = "wake_sequencer"
PLATFORM = "ihp-sg13g2"
CORES = 2


class FlowError(Exception):
    pass


def fail(message):
    print(f"{Path(sys.argv[0]).name}: {message}", file=sys.stderr)
    sys.exit(1)


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise FlowError(f"{name} points to {path}, which is not a folder")
    return path


def kit_path(*parts):
    path = environment_path("PDK_ROOT").joinpath("ihp-sg13g2", *parts)
    if not path.exists():
        raise FlowError(f"{path} is missing")
    return path


def results_dir(work):
    return work / "results" / PLATFORM / DESIGN / "base"


def logs_dir(work):
    return work / "logs" / PLATFORM / DESIGN / "base"


def reports_dir(work):
    return work / "reports" / PLATFORM / DESIGN / "base"


def run_logged(command, log_path, environment=None):
    """Exit status of a tool whose output goes to log_path; a missing tool fails."""
    try:
        with open(log_path, "w") as log:
            return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                  env=environment).returncode
    except OSError as error:
        raise FlowError(f"{command[0]} could not run: {error}") from error


def run_orfs(work, target, log_name):
    """Run one ORFS make target from scratch with every output under work."""
    flow_home = environment_path("FLOW_HOME")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # ORFS skips steps whose outputs look current, so every run starts clean.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
        target,
    ]
    log_path = work / log_name
    start = time.monotonic()
    status = run_logged(command, log_path)
    seconds = time.monotonic() - start
    if status != 0:
        raise FlowError(f"ORFS target {target} failed with status {status}, see {log_path}")
    return seconds
