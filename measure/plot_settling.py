#!/usr/bin/env python3
"""Plot of the hold settling of the settling bench, both step directions."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import agr_measure as measure


def main(source, target, title):
    table = measure.read_table(source, ["vdd", "p2", "out"])
    holds = [start for start, stop in measure.hold_windows(table) if stop - start >= 900e-9]
    if len(holds) != 2:
        raise measure.MeasureError(f"{len(holds)} long holds found, 2 expected")

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for start, label in zip(holds, ("rising step", "falling step")):
        grid = start + np.linspace(1e-9, 200e-9, 2000)
        final = measure.sample(table["time"], table["out"], [start + 500e-9])[0]
        error = np.abs(measure.sample(table["time"], table["out"], grid) - final)
        axes.semilogy((grid - start) * 1e9, np.maximum(error * 1e3, 1e-4), linewidth=0.9, label=label)
    axes.axhline(0.5, color="C3", linewidth=0.8, linestyle="--", label="0.5 mV")
    axes.axvline(80, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time after p2 rising (ns)")
    axes.set_ylabel("|OUT - final| (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_settling.py TABLE PNG TITLE")
    main(*sys.argv[1:])
