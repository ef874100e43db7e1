#!/usr/bin/env python3
"""Long records of the real-number model: a coherent spectrum and a static
transfer sweep, from the parameter file that the model bench wrote at a corner."""

import argparse
import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import agr_measure  # noqa: E402
import agr_model  # noqa: E402


def spectrum_figures(samples, signal_bin):
    """THD (harmonics 2 to 9), SFDR and SNDR of a coherent record, in dB."""
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[signal_bin]
    if signal <= 0:
        raise agr_measure.MeasureError("no signal in the fundamental bin")
    others = power.copy()
    others[0] = 0.0
    others[signal_bin] = 0.0
    sndr = 10 * math.log10(signal / max(others.sum(), 1e-300))
    sfdr = 10 * math.log10(signal / max(others.max(), 1e-300))
    thd = agr_measure.thd_db(samples, signal_bin)
    return {"thd_dbc": thd, "sfdr_db": sfdr, "sndr_db": sndr,
            "enob_bits": (sndr - 1.76) / 6.02, "points": points}


def static_figures(levels, held):
    """Error of the held output against the sampled level, and its shape
    after the best straight line is removed."""
    error = held - levels
    slope, intercept = np.polyfit(levels, error, 1)
    bow = error - (slope * levels + intercept)
    return {"worst_error_mv": 1e3 * agr_measure.worst(error),
            "mean_error_mv": 1e3 * float(np.mean(error)),
            "gain_error_ppm": 1e6 * slope,
            "worst_nonlinearity_mv": 1e3 * agr_measure.worst(bow)}


def plot_spectrum(samples, signal_bin, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    points = len(samples)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * 2 / points)) ** 2
    relative = 10 * np.log10(np.maximum(power / power[signal_bin], 1e-20))
    frequency = np.arange(len(power)) / points * 5.0
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(frequency[1:], relative[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-160, 5)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_static(levels, held, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(levels, 1e3 * (held - levels), linewidth=0.8)
    axes.set_xlabel("sampled level (V)")
    axes.set_ylabel("held output - level (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["spectrum", "static"])
    parser.add_argument("parameters")
    parser.add_argument("--avdd", type=float, required=True)
    parser.add_argument("--points", type=int, default=4096)
    parser.add_argument("--bin", type=int, default=449)
    parser.add_argument("--noise", type=int, default=1)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)

    try:
        if not os.path.isfile(arguments.parameters):
            raise agr_model.ModelError(f"{arguments.parameters}: no such file")
        with tempfile.TemporaryDirectory() as folder:
            binary = agr_model.build_model(folder)
            if arguments.record == "spectrum":
                data = agr_model.run_model(binary, os.path.abspath(arguments.parameters), folder,
                                           arguments.avdd, points=arguments.points,
                                           signal_bin=arguments.bin, noise=bool(arguments.noise),
                                           seed=arguments.seed)
                figures = spectrum_figures(data[:, 1], arguments.bin)
                if arguments.plot:
                    plot_spectrum(data[:, 1], arguments.bin, arguments.title, arguments.plot)
            else:
                data = agr_model.run_model(binary, os.path.abspath(arguments.parameters), folder,
                                           arguments.avdd, mode="static", points=arguments.points,
                                           noise=bool(arguments.noise), seed=arguments.seed)
                figures = static_figures(data[:, 0], data[:, 1])
                if arguments.plot:
                    plot_static(data[:, 0], data[:, 1], arguments.title, arguments.plot)
    except (agr_model.ModelError, agr_measure.MeasureError, OSError) as error:
        print(f"error: {arguments.record}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
