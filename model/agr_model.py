#!/usr/bin/env python3
"""Parameters of the real-number model from the block benches, and its THD
against the transistors' at the same corner.

Run by signoff as the command bench `model`, from the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. Each deck runs in its own
folder under SIGNOFF_DIR. Nothing is cached between runs.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import agr_measure  # noqa: E402

CELL_FILES = {"spice/agr_bias.spice", "spice/agr_ota.spice", "spice/agr_core.spice",
              "spice/agr_sampler.spice", "spice/agr_clockgen.spice"}
SOURCES = ["model/agr_model_tb.sv", "model/agr_top_model.sv", "rtl/agr_logic.sv"]
COLUMN_OHM = 2000.0
COLUMN_FARAD = 2.0e-12
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
# typed model parameters of the logic benches and phases_cosim
TYPED_PARAMETERS = os.path.join(ROOT, "tests", "cases", "agr_model_tt.par")
# the logic's vvp as its decks name it, a link in each run folder, and the
# log lines of a co-simulator that found no logic
LOGIC_LINK = "agr_logic.vvp"
COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator")
# the phase-timing parameters of agr_top_model.sv
PHASE_PARAMETERS = ("read_ns", "p1_after_p2_ns", "p1a_after_p2_ns", "p1a_fall_ns", "p1_fall_ns",
                    "hold_start_ns")


class ModelError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{what}: {value} is not finite")
    return value


# decks

def deck_files(name, seen=None):
    """The deck and the project files that it includes, cells left out."""
    seen = seen if seen is not None else []
    seen.append(name)
    with open(os.path.join(ROOT, name)) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                target = words[1].replace("$ROOT/", "")
                if target not in CELL_FILES and target not in seen and os.path.isfile(os.path.join(ROOT, target)):
                    deck_files(target, seen)
    return seen


def standard_cells(lines, netlist, folder):
    """Kit standard cells that the bench instantiates and the netlist lacks,
    copied from the kit's library into the run folder."""
    with open(netlist) as handle:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))
    wanted = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1].startswith("sg13g2_") and names[-1] not in defined:
                wanted.add(names[-1])
    path = os.path.join(folder, "standard_cells.spice")
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                           "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    with open(library) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        for name in sorted(wanted):
            match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
            if not match:
                raise ModelError(f"{name} is not in {library}")
            handle.write(match.group(0) + "\n")
    return path


def deck_text(bench, header, netlist, folder):
    """The bench deck with the corner's header and cells in place of its own."""
    lines = []
    for name in deck_files(os.path.join("benches", bench + ".spice")):
        with open(os.path.join(ROOT, name)) as handle:
            lines += handle.read().splitlines()
    cells = standard_cells(lines, netlist, folder)
    path = os.path.join(ROOT, "benches", bench + ".spice")
    with open(path) as handle:
        lines = handle.read().splitlines()
    # ngspice lowercases sim_args, so the logic is named by a link in the run
    # folder, where ngspice is started
    logic = os.path.join(folder, LOGIC_LINK)
    if not os.path.lexists(logic):
        os.symlink(os.path.join(ROOT, "build", "rtl", "agr_logic.vvp"), logic)
    body = [lines[0], f".include {header}", f".include {netlist}", f".include {cells}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] in CELL_FILES:
            continue
        body.append(line.replace("$ROOT/build/rtl/agr_logic.vvp", LOGIC_LINK))
    text = "\n".join(body) + "\n"
    check_sim_args(text, folder)
    return text


def check_sim_args(text, folder):
    """Every file that d_cosim is given must exist under the name that
    ngspice passes on, which is the name lowercased."""
    for line in text.splitlines():
        for argument in re.findall(r'sim_args\s*=\s*\[\s*"([^"]*)"', line, re.IGNORECASE):
            seen = argument.lower()
            if not os.path.exists(os.path.join(folder, seen)):
                raise ModelError(f"sim_args '{argument}' reaches the co-simulator as '{seen}', "
                                 f"which does not exist in {folder}")


def cosim_failure(text):
    """The line of an ngspice log that shows the co-simulator without its
    logic, or None. ngspice then waits without end, so the run is stopped."""
    for line in text.splitlines():
        if any(sign in line for sign in COSIM_FAILURES):
            return line.strip()
    return None


def run_deck(bench, header, netlist, base):
    folder = os.path.join(base, bench)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(bench, header, netlist, folder))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = os.path.join(folder, "run.log")
    failure = None
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        while process.poll() is None:
            try:
                process.wait(timeout=2)
            except subprocess.TimeoutExpired:
                with open(log_path) as handle:
                    failure = cosim_failure(handle.read())
                if failure:
                    process.kill()
                    process.wait()
    with open(log_path) as log:
        text = log.read()
    failure = failure or cosim_failure(text)
    if failure:
        raise ModelError(f"{bench}: the co-simulator has no logic ({failure}), see {log_path}")
    if process.returncode != 0:
        raise ModelError(f"{bench}: ngspice exited with {process.returncode}, see {log_path}")
    for line in text.splitlines():
        if re.match(r"^\s*Error\b", line) or "simulation interrupted" in line.lower():
            raise ModelError(f"{bench}: {line.strip()}, see {folder}/run.log")
    return folder, text


def records(text, key, fields, bench):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == key:
            if len(words) != fields + 1:
                raise ModelError(f"{bench}: record '{line.strip()}' has {len(words) - 1} fields, {fields} expected")
            rows.append([number(word, bench) for word in words[1:]])
    if len(rows) < 2:
        raise ModelError(f"{bench}: {len(rows)} '{key}' records")
    return rows


def figures(text, names, bench):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), bench)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{bench}: no {', '.join(missing)}")
    return found


# parameters

def switch_table(text):
    rows = np.array(records(text, "switch", 5, "model_switch"))
    if np.any(rows[:, 1] <= 0):
        raise ModelError("model_switch: a switch conductance is not positive")
    return rows


def loop_table(text):
    rows = np.array(records(text, "loop", 3, "model_loop"))
    levels = rows[:, 0]
    gain = 10 ** (rows[:, 1] / 20)
    return np.column_stack([levels, gain]), float(np.median(rows[:, 2]))


def slew(text):
    found = {}
    for key in ("slew_rise", "slew_fall"):
        values = [line.split() for line in text.splitlines() if line.split()[:1] == [key]]
        if len(values) != 1 or len(values[0]) != 2:
            raise ModelError(f"model_slew: no single '{key}' record")
        found[key] = number(values[0][1], "model_slew")
        if found[key] <= 0:
            raise ModelError(f"model_slew: {key} is not positive")
    return found


def phase_timing(text):
    names = ["clk_fall_to_p2_rise_ns", "clk_rise_to_p2_fall_ns", "p1a_advance_ns",
             "gap_p1_p2_ns", "gap_p2_p1_ns", "gap_p2_p1a_ns"]
    found = figures(text, names, "phases")
    p1_fall = found["clk_fall_to_p2_rise_ns"] - found["gap_p1_p2_ns"]
    return {"read_ns": found["clk_rise_to_p2_fall_ns"],
            "p1_after_p2_ns": found["gap_p2_p1_ns"],
            "p1a_after_p2_ns": found["gap_p2_p1a_ns"],
            "p1a_fall_ns": p1_fall - found["p1a_advance_ns"],
            "p1_fall_ns": p1_fall,
            "hold_start_ns": found["clk_fall_to_p2_rise_ns"]}


def overlay_timing(template, timing, header):
    """The template's parameter lines with each phase-timing line given way to
    the value in timing; the template's comments are dropped."""
    if set(timing) != set(PHASE_PARAMETERS):
        raise ModelError(f"timing has {', '.join(sorted(timing))}, not {', '.join(sorted(PHASE_PARAMETERS))}")
    lines = []
    replaced = set()
    for line in template.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] in timing:
            line = f"{fields[0]} {timing[fields[0]]:.9g}"
            replaced.add(fields[0])
        lines.append(line)
    if replaced != set(PHASE_PARAMETERS):
        raise ModelError(f"template lacks {', '.join(sorted(set(PHASE_PARAMETERS) - replaced))}")
    return header + "\n" + "\n".join(lines) + "\n"


def pedestal_table(folder, loop, middle):
    """Transfer error at each staircase level, less the static loop error that
    the model adds itself."""
    table = agr_measure.read_table(os.path.join(folder, "transfer.txt"), ["clk", "dvdd", "vsrc", "out"])
    arguments = argparse.Namespace(first=1, count=9)
    falls, _ = agr_measure.clock_edges(table, 1, 9)
    levels = agr_measure.sample(table["time"], table["vsrc"], falls)
    errors = agr_measure.held_errors(table, arguments)
    gain = np.interp(levels + errors, loop[:, 0], loop[:, 1])
    pedestal = errors + (levels + errors - middle) / gain
    order = np.argsort(levels)
    return np.column_stack([levels[order], pedestal[order]])


def droop_rate(folder):
    table = agr_measure.read_table(os.path.join(folder, "droop.txt"), ["vdd", "dvdd", "p2", "clk", "out"])
    windows = [window for window in agr_measure.hold_windows(table) if window[1] < table["time"][-1]]
    if not windows:
        raise ModelError("droop: no hold found")
    start, stop = max(windows, key=lambda window: window[1] - window[0])
    if stop - start < 10e-6:
        raise ModelError("droop: no stretched hold of 10 us")
    reads = agr_measure.crossings(table["time"], table["clk"], table["dvdd"][-1] / 2, +1)
    reads = reads[(reads > start) & (reads < stop + 1e-9)]
    if len(reads) == 0:
        raise ModelError("droop: no CLK rising edge ends the stretch")
    begin, end = agr_measure.sample(table["time"], table["out"], [start + 80e-9, reads[-1]])
    return (end - begin) / (reads[-1] - start - 80e-9)


def even_grid(table, points):
    """Resample a table onto an even grid, as the model's lookup expects."""
    grid = np.linspace(table[0, 0], table[-1, 0], points)
    return np.column_stack([grid] + [np.interp(grid, table[:, 0], table[:, k])
                                     for k in range(1, table.shape[1])])


def write_parameters(path, values, switch, loop, pedestal):
    with open(path, "w") as handle:
        handle.write("# written by model/agr_model.py from the block benches of one corner\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")
        for row in even_grid(switch, len(switch)):
            handle.write("switch " + " ".join(f"{value:.9g}" for value in row) + "\n")
        for row in even_grid(loop, len(loop)):
            handle.write(f"loop {row[0]:.9g} {row[1]:.9g}\n")
        for row in even_grid(pedestal, 2 * len(pedestal) - 1):
            handle.write(f"pedestal {row[0]:.9g} {row[1]:.9g}\n")


# model runs

def build_model(folder):
    binary = os.path.join(folder, "agr_model.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", "agr_model_tb", "-o", binary]
    command += [os.path.join(ROOT, source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog: {result.stderr.strip()}")
    return binary


def run_model(binary, parameters, folder, avdd, mode="sine", points=64, signal_bin=7,
              noise=False, droop=False, seed=1, name="model_out.txt"):
    output = os.path.join(folder, name)
    command = ["vvp", "-n", binary, f"+agr_parameters={parameters}", f"+out={output}",
               f"+mode={mode}", f"+points={points}", f"+bin={signal_bin}", f"+avdd={avdd}",
               f"+agr_noise={int(noise)}", f"+agr_droop={int(droop)}", f"+agr_seed={seed}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"vvp: {result.stdout.strip()} {result.stderr.strip()}")
    data = np.loadtxt(output, ndmin=2)
    if data.shape != (points, 2) or not np.all(np.isfinite(data)):
        raise ModelError(f"{output}: {data.shape} values, ({points}, 2) expected")
    return data


def transistor_thd(path, signal_bin=7):
    """THD of a thd deck's record: 64 samples read at CLK rising after one
    warm-up period."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    table = agr_measure.read_table(path, ["clk", "dvdd", "out"])
    _, reads = agr_measure.clock_edges(table, 1, 64)
    return agr_measure.thd_db(agr_measure.sample(table["time"], table["out"], reads), signal_bin)


def parameters(header, netlist, base, avdd, with_thd=True):
    benches = ["model_switch", "model_loop", "model_slew", "phases", "transfer", "noise"]
    runs = {}

    # the two long transients each get a worker of their own
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        thd = pool.submit(run_deck, "thd", header, netlist, base) if with_thd else None
        droop = pool.submit(run_deck, "droop", header, netlist, base)

        def sequence():
            for bench in benches:
                runs[bench] = run_deck(bench, header, netlist, base)

        parameter_runs = pool.submit(sequence)
        parameter_runs.result()
        runs["droop"] = droop.result()
        if thd is not None:
            runs["thd"] = thd.result()

    switch = switch_table(runs["model_switch"][1])
    loop, unity = loop_table(runs["model_loop"][1])
    rates = slew(runs["model_slew"][1])
    values = {"r_column": COLUMN_OHM, "c_column": COLUMN_FARAD, "unity_hz": unity}
    values.update(rates)
    values.update(phase_timing(runs["phases"][1]))
    noise = figures(runs["noise"][1], ["output_noise_uv"], "noise")["output_noise_uv"]
    values["noise_rms"] = noise * 1e-6
    values["droop_per_s"] = droop_rate(runs["droop"][0])
    pedestal = pedestal_table(runs["transfer"][0], loop, avdd / 2)
    return values, switch, loop, pedestal, runs


def logic_benches(header, netlist, folder):
    """The logic's benches around the model, with the phase timing of the
    transistor clock generator at this corner. The analog values, which do
    not bear on the logic's sequence, are the typed ones of the test case."""
    _, text = run_deck("phases", header, netlist, folder)
    timing = phase_timing(text)
    with open(TYPED_PARAMETERS) as handle:
        typed = handle.read()
    path = os.path.join(folder, "agr_logic.par")
    with open(path, "w") as handle:
        handle.write(overlay_timing(
            typed, timing, "# written by model/agr_model.py --logic: phase timing of the phases bench "
            "at this corner, analog values of agr_model_tt.par"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "agr_logic_bench.py"),
                             path, os.path.join(folder, "logic")], cwd=ROOT)
    return result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--no-thd", action="store_true",
                        help="parameters and the model alone, without the transistor THD")
    parser.add_argument("--logic", action="store_true",
                        help="phase timing alone, then the logic's benches around the model")
    arguments = parser.parse_args(argv)
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist or not arguments.folder:
            raise ModelError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        if not os.environ.get("SPICE_USERINIT_DIR"):
            raise ModelError("SPICE_USERINIT_DIR is not set, so the kit's models would not load")
        avdd = number(os.environ.get("SIGNOFF_VDD", ""), "SIGNOFF_VDD")
        folder = os.path.abspath(arguments.folder)
        if arguments.logic:
            return logic_benches(header, netlist, folder)

        values, switch, loop, pedestal, runs = parameters(header, netlist, folder, avdd,
                                                          with_thd=not arguments.no_thd)
        parameter_file = os.path.join(folder, "agr_model.par")
        write_parameters(parameter_file, values, switch, loop, pedestal)

        binary = build_model(folder)
        held = run_model(binary, parameter_file, folder, avdd)
        model = agr_measure.thd_db(held[:, 1], 7)
        transistors = None if arguments.no_thd else transistor_thd(os.path.join(runs["thd"][0], "thd.txt"))
    except (ModelError, agr_measure.MeasureError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    print(f"thd_model_dbc = {model:.3f}")
    if transistors is not None:
        print(f"thd_transistor_dbc = {transistors:.3f}")
        print(f"thd_error_db = {abs(model - transistors):.3f}")
    print(f"unity_mhz = {values['unity_hz'] / 1e6:.4g}")
    print(f"slew_rise_v_per_us = {values['slew_rise'] / 1e6:.4g}")
    print(f"slew_fall_v_per_us = {values['slew_fall'] / 1e6:.4g}")
    print(f"loop_gain_min_db = {20 * math.log10(loop[:, 1].min()):.4g}")
    print(f"switch_ohm_max = {1 / switch[:, 1].min():.4g}")
    print(f"pedestal_mean_mv = {1e3 * pedestal[:, 1].mean():.4g}")
    print(f"noise_uv = {values['noise_rms'] * 1e6:.4g}")
    print(f"droop_mv_per_10us = {values['droop_per_s'] * 1e-2:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
