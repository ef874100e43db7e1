#!/usr/bin/env python3
"""Plot of the held output of the transfer bench, with its read points."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import agr_measure as measure


def main(source, target, title):
    table = measure.read_table(source, ["clk", "dvdd", "vsrc", "out"])
    falls, reads = measure.clock_edges(table, 1, 9)
    held = measure.sample(table["time"], table["out"], reads)

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=110)
    axes.plot(table["time"] * 1e6, table["vsrc"], color="0.6", linewidth=1, label="source (vsrc)")
    axes.plot(table["time"] * 1e6, table["out"], color="C0", linewidth=1, label="OUT")
    axes.plot(reads * 1e6, held, "o", color="C3", markersize=3, label="read at CLK rising")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_held.py TABLE PNG TITLE")
    main(*sys.argv[1:])
