#!/usr/bin/env python3
# ============================================================================
# record_12bit.py    12-bit transistor record near both ends and mid-range
# ============================================================================

import argparse
import json
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tislope_measure import MeasureError, column, read_waves, results  # noqa: E402

FULL_SCALE = 2048
SPAN_V     = 0.4
VAG_V      = 0.9

# run name and ideal code of each level
LEVELS = {
    "code_m1997": -1997,
    "code_p3":    3,
    "code_p1997": 1997,
}

CONFIG = "benches/record_12bit.toml"
BENCH  = "record_12bit"


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def commit_name():
    """Short hash of HEAD, marked when the worktree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    return head.stdout.strip() + ("-dirty" if dirty.stdout.strip() else "")


def run_folder(root, corner, name):
    return os.path.join(root, corner, name)


def simulate(name, corner, root):
    """Run one level through signoff sim and keep its status and wall time."""
    folder = run_folder(root, corner, name)
    os.makedirs(folder, exist_ok=True)
    record_path = os.path.join(folder, "run.json")
    if os.path.exists(record_path):
        os.remove(record_path)

    commit = commit_name()
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
               "--at", f"ideal_code={LEVELS[name]}", "--out", os.path.join(folder, "signoff")]
    start = time.monotonic()
    with open(os.path.join(folder, "sim.log"), "w") as log:
        finished = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start

    record = {"name": name, "ideal_code": LEVELS[name], "corner": corner,
              "status": finished.returncode, "seconds": round(seconds, 1),
              "commit": commit, "command": " ".join(command)}
    with open(record_path, "w") as handle:
        json.dump(record, handle, indent=1)
    return finished.returncode


# ----------------------------------------------------------------------------
# Codes and table
# ----------------------------------------------------------------------------

def find_waves(folder):
    """The one waves.txt that signoff sim left under a run folder."""
    found = []
    for base, _, files in os.walk(folder):
        if "waves.txt" in files:
            found.append(os.path.join(base, "waves.txt"))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} waveform files under {folder}")
    return found[0]


def read_code(path):
    """First calibrated code and its ovr, with the logic supply from the file."""
    waves = read_waves(path)
    vddd = float(column(waves, "vddd")[-1])
    if not 1.0 < vddd < 2.5:
        raise MeasureError(f"logic supply {vddd:.3f} V at the end of {path}")
    found = results(waves, vddd)
    if not found:
        raise MeasureError(f"no calibrated code in {path}")
    _, code, ovr, _ = found[0]
    return code, ovr


def row(folder):
    """Table entries of one run, or its failure."""
    record_path = os.path.join(folder, "run.json")
    if not os.path.isfile(record_path):
        raise MeasureError(f"no run record in {folder}")
    with open(record_path) as handle:
        record = json.load(handle)
    entry = {"name": record["name"], "ideal": record["ideal_code"],
             "level": VAG_V + SPAN_V * record["ideal_code"] / FULL_SCALE,
             "minutes": record["seconds"] / 60.0, "commit": record["commit"],
             "code": None, "error": None, "ovr": None, "failure": None}
    if record["status"] != 0:
        entry["failure"] = f"signoff sim exited with {record['status']}"
        return entry
    try:
        code, ovr = read_code(find_waves(folder))
    except MeasureError as error:
        entry["failure"] = str(error)
        return entry
    entry.update(code=code, ovr=ovr, error=code - record["ideal_code"])
    return entry


def worst_error(entries):
    """Largest code error with its sign, over the runs that gave a code."""
    errors = [entry["error"] for entry in entries if entry["error"] is not None]
    if not errors:
        return None
    return max(errors, key=abs)


def format_table(corner, entries):
    lines = [f"12-bit record at {corner}, mode12 high from reset, one conversion after the calibration",
             "",
             f"{'level_v':>9}  {'ideal':>6}  {'code':>6}  {'error':>5}  {'ovr':>3}  "
             f"{'run_min':>7}  commit"]
    for entry in entries:
        if entry["failure"] is None:
            read = f"{entry['code']:>6}  {entry['error']:>5}  {int(entry['ovr']):>3}"
        else:
            read = f"{'-':>6}  {'-':>5}  {'-':>3}"
        lines.append(f"{entry['level']:9.6f}  {entry['ideal']:>6}  {read}  "
                     f"{entry['minutes']:7.1f}  {entry['commit']}")
    worst = worst_error(entries)
    lines.append("")
    lines.append(f"worst error: {'none read' if worst is None else f'{worst} LSB'}")
    for entry in entries:
        if entry["failure"] is not None:
            lines.append(f"FAILED {entry['name']}: {entry['failure']}")
    return "\n".join(lines) + "\n"


def table(corner, root):
    entries = []
    for name in LEVELS:
        folder = run_folder(root, corner, name)
        try:
            entries.append(row(folder))
        except (MeasureError, OSError, ValueError, KeyError) as error:
            entries.append({"name": name, "ideal": LEVELS[name],
                            "level": VAG_V + SPAN_V * LEVELS[name] / FULL_SCALE,
                            "minutes": 0.0, "commit": "-", "code": None, "error": None,
                            "ovr": None, "failure": str(error)})
    text = format_table(corner, entries)
    for path in (os.path.join(root, corner, "results.txt"), os.path.join(root, "results.txt")):
        with open(path, "w") as handle:
            handle.write(text)
    sys.stdout.write(text)
    return 1 if any(entry["failure"] is not None for entry in entries) else 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="12-bit record of the converter on transistors")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--root", default="build/record_12bit")
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="simulate one level")
    run_parser.add_argument("name", choices=sorted(LEVELS))
    commands.add_parser("table", help="read the codes and write results.txt")
    arguments = parser.parse_args(argv)

    if arguments.command == "run":
        simulate(arguments.name, arguments.corner, arguments.root)
        return 0
    return table(arguments.corner, arguments.root)


if __name__ == "__main__":
    sys.exit(main())
