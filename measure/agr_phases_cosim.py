#!/usr/bin/env python3
"""Stretch timing of the phases_cosim bench against the model on the same sequence."""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import agr_model  # noqa: E402

TEMPLATE = agr_model.TYPED_PARAMETERS

# model parameter from each normal-period figure of the deck
PHASE_FIGURES = {
    "read_ns": "clk_rise_to_p2_fall_ns",
    "p1_after_p2_ns": "p2_fall_to_p1_rise_ns",
    "p1a_after_p2_ns": "p2_fall_to_p1a_rise_ns",
    "p1a_fall_ns": "clk_fall_to_p1a_fall_ns",
    "p1_fall_ns": "clk_fall_to_p1_fall_ns",
    "hold_start_ns": "clk_fall_to_p2_rise_ns",
}
DECK_FIGURES = list(PHASE_FIGURES.values()) + [
    "clk_high_ns", "stretch_rise_ns", "stretch_p2_high_ns", "flag_delay_ns"]
MODEL_FIGURES = ["stretch_rise_ns", "stretch_p2_high_ns", "flag_delay_ns"]

# benches/agr_phases_cosim_tb.sv repeats the sequence of benches/phases_cosim.spice.
# The stretch must start within SAME_EDGE_NS of the deck's, or the two did not
# run the same sequence.
SAME_EDGE_NS = 2.0

BENCH = os.path.join(ROOT, "benches", "agr_phases_cosim_tb.sv")


class CosimError(Exception):
    pass


def read_figures(text, names, source):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CosimError(f"{source}: {name} = {value} is not a number")
        if not math.isfinite(number):
            raise CosimError(f"{source}: {name} is {value}")
        if name in values and values[name] != number:
            raise CosimError(f"{source}: {name} printed twice")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise CosimError(f"{source}: no {', '.join(missing)}")
    return values


def read_log(path):
    if not os.path.isfile(path):
        raise CosimError(f"{path}: no such file")
    with open(path) as handle:
        return read_figures(handle.read(), DECK_FIGURES, path)


def model_parameters(template, deck):
    # the deck's normal period gives the phase timing
    timing = {name: deck[figure] for name, figure in PHASE_FIGURES.items()}
    try:
        return agr_model.overlay_timing(
            template, timing, "# phase timing of the phases_cosim deck, analog values of agr_model_tt.par")
    except agr_model.ModelError as error:
        raise CosimError(str(error))


def run_model(folder, parameters, clk_high_ns):
    image = os.path.join(folder, "agr_phases_cosim_tb.vvp")
    log = os.path.join(folder, "agr_phases_cosim_model.log")
    with open(log, "w") as handle:
        for command in (
            ["iverilog", "-g2012", "-Wall", "-o", image, BENCH,
             os.path.join(ROOT, "model", "agr_top_model.sv"), os.path.join(ROOT, "rtl", "agr_logic.sv")],
            ["vvp", "-n", image, "+agr_parameters=" + parameters, f"+clk_high_ns={clk_high_ns:.6f}"],
        ):
            result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    universal_newlines=True)
            handle.write("$ " + " ".join(command) + "\n" + result.stdout)
            if result.returncode != 0:
                raise CosimError(f"{command[0]} exited with {result.returncode}, see {log}")
    return read_figures(result.stdout, MODEL_FIGURES, log)


def compare(deck, model):
    if abs(deck["stretch_rise_ns"] - model["stretch_rise_ns"]) > SAME_EDGE_NS:
        raise CosimError(f"stretch rose at {deck['stretch_rise_ns']:.3f} ns in the deck and "
                         f"{model['stretch_rise_ns']:.3f} ns in the model")
    return {
        "stretch_p2_error_ns": deck["stretch_p2_high_ns"] - model["stretch_p2_high_ns"],
        "flag_delay_error_ns": deck["flag_delay_ns"] - model["flag_delay_ns"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--log", default="run.log")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise CosimError("no run folder: set SIGNOFF_DIR or give --folder")
        folder = os.path.abspath(args.folder)
        deck = read_log(os.path.join(folder, args.log))
        with open(TEMPLATE) as handle:
            parameters = model_parameters(handle.read(), deck)
        path = os.path.join(folder, "agr_model_cosim.par")
        with open(path, "w") as handle:
            handle.write(parameters)
        model = run_model(folder, path, deck["clk_high_ns"])
        errors = compare(deck, model)
    except (CosimError, OSError) as error:
        print(f"agr_phases_cosim: {error}", file=sys.stderr)
        return 1
    for name, value in errors.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
