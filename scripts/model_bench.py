#!/usr/bin/env python3
# ============================================================================
# model_bench.py    model testbench: block runs, fit, model, transistors
# ============================================================================

import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model_blocks import FitError, spice_init  # noqa: E402
from model_measure import (SINE_SEEDS, SWEEP_OFFSETS_V, TRANSISTOR_DECKS,  # noqa: E402
                           sweep_task, transistor_folder)

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIMULATOR = os.path.join(ROOT, "build", "model", "tislope_model_sim")
DECK      = os.path.join(ROOT, "benches", "model_convert.sp")

# Block parameters are simulated at these temperatures at the corner's
# process and supply; the corner's own temperature is always one of them.
TEMPERATURES = (27, -40, 125)
CALIBRATION_TEMPERATURE = 27

# Model runs at once beside the three transistor decks
MODEL_PROCESSES = 3

# Parameters printed beside the figures, with their scale and unit
SHOWN = (
    ("opamp_unity_hz",      1e-6,  "opamp_unity_mhz"),
    ("cint_f",              1e12,  "cint_pf"),
    ("rin_cap_f",           1e15,  "rin_cap_ff"),
    ("array_r12_ohm",       1e-6,  "array_r12_mohm"),
    ("array_r6_ohm",        1e-3,  "array_r6_kohm"),
    ("array_rfine_ohm",     1e-3,  "array_rfine_kohm"),
    ("array_vc1_12_per_v",  1e6,   "array_vc1_12_ppm_per_v"),
    ("array_tau12_s",       1e9,   "array_tau12_ns"),
    ("array_swap_on_s",     1e9,   "array_swap_on_ns"),
    ("switch_on_s",         1e9,   "switch_on_ns"),
    ("switch_ron_0p9_ohm",  1.0,   "switch_ron_0p9_ohm"),
    ("az_charge_c",         1e15,  "az_charge_fc"),
    ("comparator_offset_v", 1e3,   "comparator_offset_mv"),
    ("comparator_delay_s",  1e9,   "comparator_delay_ns"),
    ("comparator_kick_high_c", 1e15, "comparator_kick_high_fc"),
    ("comparator_kick_low_c",  1e15, "comparator_kick_low_fc"),
    ("comparator_noise_v",  1e6,   "comparator_noise_uv"),
)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ----------------------------------------------------------------------------
# Transistor run of the five levels
# ----------------------------------------------------------------------------

def expanded(path, depth=0):
    """Lines of a deck with its project includes written in place and $ROOT
    replaced, as signoff does for its own decks; ngspice reads no variable
    inside a model's string (the d_cosim library)."""
    if depth > 8:
        raise BenchError(f"includes nested too deep at {path}")
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/"):
                lines += expanded(fields[1].replace("$ROOT", ROOT), depth + 1)
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def deck_lines(values):
    """The transistor deck with its includes in place and the .param lines
    named in values set to them."""
    lines = expanded(DECK)
    found = set()
    for index, line in enumerate(lines):
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in values:
            name = match.group(1)
            if name in found:
                raise BenchError(f"{DECK}: .param {name} set twice")
            lines[index] = f".param {name} = {values[name]}"
            found.add(name)
    missing = set(values) - found
    if missing:
        raise BenchError(f"{DECK}: no .param line for {', '.join(sorted(missing))}")
    return lines


def start_transistors(folder, header, netlist, values, init):
    """Writes one deck behind the corner's header and cells and starts ngspice
    with signoff's own settings."""
    os.makedirs(folder, exist_ok=True)
    lines = deck_lines(values)
    title, body = lines[0], lines[1:]
    with open(os.path.join(folder, "run.sp"), "w") as deck:
        deck.write(title + "\n")
        deck.write(f".include {header}\n")
        deck.write(f".include {netlist}\n")
        deck.write("\n".join(body) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init)
    log = open(os.path.join(folder, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def check_transistors(folder, process, log):
    """Waits for one transistor deck; a failed simulation is an error."""
    name = os.path.basename(folder)
    status = process.wait()
    log.close()
    if status != 0:
        raise BenchError(f"transistor run failed, see {name}/run.log")
    with open(os.path.join(folder, "run.log")) as text:
        for line in text:
            lowered = line.strip().lower()
            if lowered.startswith("error") or "aborted" in lowered or "failed" in lowered \
                    or "cannot open" in lowered:
                raise BenchError(f"transistor run {name}: {line.strip()}")
    if not os.path.isfile(os.path.join(folder, "waves.txt")):
        raise BenchError(f"transistor run {name} wrote no waves.txt")


# ----------------------------------------------------------------------------
# Blocks and model
# ----------------------------------------------------------------------------

def start_characterise(folder, temperature):
    """Starts the block runs and fit at one temperature."""
    command = [sys.executable, os.path.join(ROOT, "scripts", "model_blocks.py"),
               "--out", folder, "--temp", str(temperature)]
    log = open(folder + ".log", "w")
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log


def check_characterise(folder, temperature, process, log):
    """Waits for the block runs at one temperature; returns the parameter file."""
    status = process.wait()
    log.close()
    if status != 0:
        raise BenchError(f"block runs at {temperature} C failed, see {folder}.log")
    path = os.path.join(folder, "params.txt")
    if not os.path.isfile(path):
        raise BenchError(f"block runs at {temperature} C wrote no {path}")
    return path


def model_command(folder, name, task, parameters, supply, extra=()):
    table = os.path.join(folder, f"model_{name}.txt")
    return [SIMULATOR, f"+params={parameters}", f"+task={task}", f"+out={table}",
            f"+supply={supply}", *extra]


def start_model(folder, name, command):
    log = open(os.path.join(folder, f"model_{name}.log"), "w")
    return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def check_model(folder, name, process, log):
    status = process.wait()
    log.close()
    with open(os.path.join(folder, f"model_{name}.log")) as text:
        finished = "$finish" in text.read()
    if status != 0 or not finished:
        raise BenchError(f"model run {name} failed, see model_{name}.log")


def run_models(folder, runs, running):
    """Runs the model runs, at most MODEL_PROCESSES at once, in the order
    given. Each started run is added to running for the caller's clean-up."""
    waiting = list(runs)
    active = []
    while waiting or active:
        while waiting and len(active) < MODEL_PROCESSES:
            name, command = waiting.pop(0)
            process, log = start_model(folder, name, command)
            running.append((process, log))
            active.append((name, process, log))
        time.sleep(0.2)
        for entry in list(active):
            name, process, log = entry
            if process.poll() is not None:
                check_model(folder, name, process, log)
                active.remove(entry)


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2:
                raise BenchError(f"{path}: line does not parse: {line.strip()}")
            values[fields[0]] = float(fields[1])
    return values


def shown_parameters(values):
    lines = []
    for name, scale, shown in SHOWN:
        if name not in values:
            raise BenchError(f"parameter {name} missing")
        lines.append(f"{shown} = {values[name] * scale:.6g}")
    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder  = environment("SIGNOFF_DIR")
    header  = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    supply  = float(environment("SIGNOFF_VDD"))
    corner_temperature = round(float(environment("SIGNOFF_TEMP")))
    if corner_temperature not in TEMPERATURES:
        raise BenchError(f"corner temperature {corner_temperature} C is not one of {TEMPERATURES}")
    if not os.access(SIMULATOR, os.X_OK):
        raise BenchError(f"no model simulator {SIMULATOR}: run make model")

    try:
        init = spice_init()
    except FitError as error:
        raise BenchError(str(error))

    # The transistor decks are the longest steps, so they start first and
    # run beside the block runs and the model. Each one process, one thread.
    running = []
    try:
        transistors = []
        for first, count, end in TRANSISTOR_DECKS:
            deck_folder = transistor_folder(folder, first)
            values = {"first_level": first, "codes_needed": count, "run_end": end}
            transistors.append((deck_folder, *start_transistors(deck_folder, header, netlist, values, init)))
        running += [(process, log) for _, process, log in transistors]

        blocks = {}
        for temperature in TEMPERATURES:
            block_folder = os.path.join(folder, f"blocks_{temperature}")
            blocks[temperature] = (block_folder, *start_characterise(block_folder, temperature))
        running += [(process, log) for _, process, log in blocks.values()]
        parameters = {temperature: check_characterise(block_folder, temperature, process, log)
                      for temperature, (block_folder, process, log) in blocks.items()}

        # The sweeps are the longest model runs, and those at negative
        # offsets, which close in on skipped codes, the longest of them.
        own = parameters[corner_temperature]
        runs = [(sweep_task(offset), model_command(folder, sweep_task(offset), "sweep", own, supply,
                                                   (f"+offset={offset:.6f}",)))
                for offset in sorted(SWEEP_OFFSETS_V)]
        runs += [(f"sine_{seed}", model_command(folder, f"sine_{seed}", "sine", own, supply, (f"+seed={seed}",)))
                 for seed in SINE_SEEDS]
        runs += [(task, model_command(folder, task, task, own, supply)) for task in ("levels", "offset")]
        runs.append(("drift", model_command(folder, "drift", "drift", parameters[CALIBRATION_TEMPERATURE], supply,
                                            (f"+cold={parameters[-40]}", f"+hot={parameters[125]}"))))
        run_models(folder, runs, running)

        for deck_folder, process, log in transistors:
            check_transistors(deck_folder, process, log)
    except BaseException:
        for process, log in running:
            if process.poll() is None:
                process.kill()
            process.wait()
            log.close()
        raise

    measured = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_measure.py"), folder],
                              cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(measured.stderr)
    if measured.returncode != 0:
        raise BenchError("model_measure.py failed")
    sys.stdout.write(measured.stdout)
    for line in shown_parameters(read_parameters(own)):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
