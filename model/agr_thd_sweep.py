#!/usr/bin/env python3
"""THD against input frequency: the model at each corner's parameters over
the odd bins of a 64-point coherent record, with the transistor THD of the
same corner at 7/64 and 31/64 beside it.

The folder holds, for each corner NAME, NAME.par (the model bench's parameter
file) and the transistor records NAME.thd7.txt and NAME.thd31.txt (thd.txt of
the thd and thd_nyquist decks), as make thd-sweep copies them.
"""

import argparse
import math
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import agr_measure  # noqa: E402
import agr_model  # noqa: E402

RATE_HZ = 5.0e6
POINTS = 64
# transistor records and the bin of their input
TRANSISTOR_RECORDS = {7: "thd7", 31: "thd31"}


def sweep_bins(points=POINTS):
    """Odd bins below half the rate, each coherent with the record."""
    return [signal_bin for signal_bin in range(1, points // 2, 2) if math.gcd(signal_bin, points) == 1]


def bin_mhz(signal_bin, points=POINTS):
    return signal_bin * RATE_HZ / points / 1e6


def corner_pair(text):
    name, _, avdd = text.partition(":")
    if not name or not avdd:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME:AVDD")
    return name, agr_model.number(avdd, f"AVDD of {name}")


def model_sweep(binary, parameters, avdd, bins, folder):
    if not os.path.isfile(parameters):
        raise agr_model.ModelError(f"{parameters}: no such file")
    results = {}
    for signal_bin in bins:
        held = agr_model.run_model(binary, os.path.abspath(parameters), folder, avdd,
                                   points=POINTS, signal_bin=signal_bin, name=f"sweep_{signal_bin}.txt")
        results[signal_bin] = agr_measure.thd_db(held[:, 1], signal_bin)
    return results


def worst_corner(rows, signal_bin, column):
    """Corner and THD with the highest (worst) THD at one bin."""
    found = [(row[column], row["corner"]) for row in rows
             if row["bin"] == signal_bin and row[column] is not None]
    if not found:
        raise agr_model.ModelError(f"no {column} figure at bin {signal_bin}")
    value, corner = max(found)
    return corner, value


def write_table(rows, path):
    with open(path, "w") as handle:
        handle.write("# written by model/agr_thd_sweep.py\n")
        handle.write("# corner bin input_mhz model_dbc transistor_dbc\n")
        for row in rows:
            transistor = "-" if row["transistor"] is None else f"{row['transistor']:.2f}"
            handle.write(f"{row['corner']} {row['bin']} {bin_mhz(row['bin']):.6g} "
                         f"{row['model']:.2f} {transistor}\n")


def plot(rows, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, _ in corners:
        mine = [row for row in rows if row["corner"] == name]
        line, = axes.plot([bin_mhz(row["bin"]) for row in mine], [row["model"] for row in mine],
                          linewidth=1.0, label=f"{name}, model")
        points = [row for row in mine if row["transistor"] is not None]
        axes.plot([bin_mhz(row["bin"]) for row in points], [row["transistor"] for row in points],
                  "o", color=line.get_color(), markersize=5, fillstyle="none")
    axes.axhline(-60, color="black", linewidth=0.6, linestyle="--")
    axes.set_xlabel("input frequency (MHz), 5 MS/s")
    axes.set_ylabel("THD (dBc), 1.6 Vpp")
    axes.set_xlim(0, 2.5)
    axes.set_title("lines: model at each corner's parameters; circles: transistors, drawn blocks extracted",
                   fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", required=True)
    parser.add_argument("--corner", type=corner_pair, action="append", required=True,
                        help="NAME:AVDD, once for each corner")
    parser.add_argument("--plot", default=None)
    arguments = parser.parse_args(argv)

    rows = []
    try:
        with tempfile.TemporaryDirectory() as scratch:
            binary = agr_model.build_model(scratch)
            for name, avdd in arguments.corner:
                base = os.path.join(arguments.folder, name)
                transistors = {signal_bin: agr_model.transistor_thd(f"{base}.{record}.txt", signal_bin)
                               for signal_bin, record in TRANSISTOR_RECORDS.items()}
                model = model_sweep(binary, f"{base}.par", avdd, sweep_bins(), scratch)
                for signal_bin, value in model.items():
                    rows.append({"corner": name, "bin": signal_bin, "model": value,
                                 "transistor": transistors.get(signal_bin)})
        write_table(rows, os.path.join(arguments.folder, "thd_sweep.txt"))
        if arguments.plot:
            plot(rows, arguments.corner, arguments.plot)
        summary = [(signal_bin, column) for signal_bin in sorted(TRANSISTOR_RECORDS)
                   for column in ("model", "transistor")]
        summary.append((max(sweep_bins()), "model"))
        worst = {key: worst_corner(rows, *key) for key in dict.fromkeys(summary)}
    except (agr_model.ModelError, agr_measure.MeasureError, OSError) as error:
        print(f"error: thd sweep: {error}", file=sys.stderr)
        return 1

    for row in rows:
        transistor = "" if row["transistor"] is None else f" transistors {row['transistor']:.2f}"
        print(f"{row['corner']} {bin_mhz(row['bin']):.4f} MHz: model {row['model']:.2f}{transistor} dBc")
    for (signal_bin, column), (corner, value) in worst.items():
        print(f"worst_{column}_bin{signal_bin}_dbc = {value:.2f} ({corner})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
