#!/usr/bin/env python3
"""Stretch timing of the phases_cosim bench against the model on the same sequence."""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "tests", "cases", "agr_model_tt.par")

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

# The sequence of benches/phases_cosim.spice: clk rising at 100 ns + k * 200 ns,
# test_en rising at 450 ns. The stretch must start within SAME_EDGE_NS of the
# deck's, or the two did not run the same sequence.
PERIOD_NS = 200.0
FIRST_RISE_NS = 100.0
TEST_EN_RISE_NS = 450.25
STOP_NS = 11260.0
SAME_EDGE_NS = 2.0

BENCH = """\
`timescale 1ns/1ps

module agr_phases_cosim_tb;

    localparam real PERIOD_NS = {period};
    localparam real FIRST_RISE_NS = {first_rise};
    localparam real TEST_EN_RISE_NS = {test_en_rise};
    localparam real STOP_NS = {stop};

    real  avdd, dvdd, vss, vin, iref, vcm, out;
    logic clk, test_en, flag;
    real  clk_high_ns;
    real  stretch_rise_at, stretch_fall_at, flag_rise_at, hold_start_at, hold_end_at;

    agr_top_model dut (
        .avdd(avdd), .dvdd(dvdd), .vss(vss), .vin(vin), .clk(clk), .iref(iref),
        .vcm(vcm), .test_en(test_en), .out(out), .flag(flag)
    );

    initial begin
        avdd = 3.3;
        dvdd = 1.2;
        vss = 0.0;
        vcm = avdd / 2;
        vin = vcm;
        iref = 10e-6;
        clk = 1'b0;
        test_en = 1'b0;
        if (!$value$plusargs("clk_high_ns=%f", clk_high_ns))
            $fatal(1, "agr_phases_cosim_tb: no +clk_high_ns");
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(clk_high_ns);
            clk = 1'b0;
            #(PERIOD_NS - clk_high_ns);
        end
    end

    initial #(TEST_EN_RISE_NS) test_en = 1'b1;

    // first edges of the stretched hold, as the deck measures them
    always @(posedge dut.stretch) if (stretch_rise_at == 0) stretch_rise_at = $realtime;
    always @(negedge dut.stretch) if (stretch_fall_at == 0) stretch_fall_at = $realtime;
    always @(posedge flag) if (flag_rise_at == 0) flag_rise_at = $realtime;
    always @(posedge dut.p2) if ($realtime > 950 && hold_start_at == 0) hold_start_at = $realtime;
    always @(negedge dut.p2) if ($realtime > 1050 && hold_end_at == 0) hold_end_at = $realtime;

    initial begin
        stretch_rise_at = 0;
        stretch_fall_at = 0;
        flag_rise_at = 0;
        hold_start_at = 0;
        hold_end_at = 0;
        #(STOP_NS);
        if (stretch_rise_at > 0)
            $display("stretch_rise_ns = %.6f", stretch_rise_at);
        if (hold_start_at > 0 && hold_end_at > 0)
            $display("stretch_p2_high_ns = %.6f", hold_end_at - hold_start_at);
        if (stretch_fall_at > 0 && flag_rise_at > 0)
            $display("flag_delay_ns = %.6f", flag_rise_at - stretch_fall_at);
        $finish;
    end

endmodule
"""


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
    # the template's phase lines give way to the deck's normal period, and its comments are dropped
    lines = []
    replaced = set()
    for line in template.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] in PHASE_FIGURES:
            line = f"{fields[0]} {deck[PHASE_FIGURES[fields[0]]]:.6f}"
            replaced.add(fields[0])
        lines.append(line)
    if replaced != set(PHASE_FIGURES):
        raise CosimError(f"template lacks {', '.join(sorted(set(PHASE_FIGURES) - replaced))}")
    header = "# phase timing of the phases_cosim deck, analog values of agr_model_tt.par\n"
    return header + "\n".join(lines) + "\n"


def run_model(folder, parameters, clk_high_ns):
    bench = os.path.join(folder, "agr_phases_cosim_tb.sv")
    image = os.path.join(folder, "agr_phases_cosim_tb.vvp")
    text = BENCH.format(period=PERIOD_NS, first_rise=FIRST_RISE_NS, test_en_rise=TEST_EN_RISE_NS, stop=STOP_NS)
    with open(bench, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, "agr_phases_cosim_model.log")
    with open(log, "w") as handle:
        for command in (
            ["iverilog", "-g2012", "-Wall", "-o", image, bench,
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
