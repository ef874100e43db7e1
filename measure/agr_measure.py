#!/usr/bin/env python3
"""Figures of the agrtrackhold benches that a deck cannot measure itself.

Each bench deck writes its waveforms with ngspice's wrdata (wr_singlescale and
wr_vecnames set) into its run folder, and this script prints the figures as
"name = number" lines. Any missing file, column or edge is an error.
"""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


class NoFigure(Exception):
    """The circuit never did what is timed, so the figure is left out and its row fails alone."""


def read_table(path, columns):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")
    return table


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising for direction +1, falling for -1."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    at = np.atleast_1d(at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("read point outside the simulated time")
    return np.interp(at, time, value)


def clock_falls(table, first, count):
    level = table["dvdd"][-1] / 2
    falls = crossings(table["time"], table["clk"], level, -1)
    if len(falls) < first + count:
        raise MeasureError(f"{len(falls)} falling CLK edges, {first + count} needed")
    return falls[first:first + count]


def clock_edges(table, first, count):
    """Falling edges (sampling) and the next rising edges (read) of the CLK pin."""
    falls = clock_falls(table, first, count)
    rises = crossings(table["time"], table["clk"], table["dvdd"][-1] / 2, +1)
    reads = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later) == 0:
            raise MeasureError("no rising CLK edge after a sample")
        reads.append(later[0])
    return falls, np.array(reads)


def thd_db(samples, signal_bin, harmonics=range(2, 10)):
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if points < 8 or math.gcd(signal_bin, points) != 1:
        raise MeasureError(f"{points} samples and bin {signal_bin} are not coherent")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = spectrum[signal_bin]
    if fundamental <= 0:
        raise MeasureError("no signal in the fundamental bin")
    power = 0.0
    for harmonic in harmonics:
        folded = (harmonic * signal_bin) % points
        folded = min(folded, points - folded)
        if folded in (0, signal_bin):
            raise MeasureError(f"harmonic {harmonic} folds onto bin {folded}")
        power += spectrum[folded]
    return 10 * math.log10(max(power, 1e-30) / fundamental)


def worst(values):
    """Largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def settle_time(time, value, start, tolerance):
    """Time after start from which value stays within tolerance of its last value."""
    final = value[-1]
    outside = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("never settles")
    return max(time[last + 1] - start, 0.0)


def average(time, value, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("averaging window outside the simulated time")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def differential(table):
    """Differential output (and source, where the deck wrote both) in place of the single-ended columns."""
    table = dict(table)
    table["out"] = table["outp"] - table["outn"]
    if "vsrcp" in table and "vsrcn" in table:
        table["vsrc"] = table["vsrcp"] - table["vsrcn"]
    return table


def common_mode(table):
    return (table["outp"] + table["outn"]) / 2 - table["vcm"]


def held_errors(table, args):
    """Held output read at CLK rising minus the source at the CLK falling before it."""
    falls, reads = clock_edges(table, args.first, args.count)
    return sample(table["time"], table["out"], reads) - sample(table["time"], table["vsrc"], falls)


def measure_transfer(table, args):
    errors = held_errors(table, args)
    return {"max_error_mv": 1e3 * float(np.max(np.abs(errors))),
            "mean_error_mv": 1e3 * float(np.mean(errors))}


def measure_offset(table, args):
    return {"offset_mv": 1e3 * float(np.mean(held_errors(table, args)))}


def measure_thd(table, args):
    falls, reads = clock_edges(table, args.first, args.count)
    held = sample(table["time"], table["out"], reads)
    return {"thd_dbc": thd_db(held, args.bin)}


def bin_amplitude(samples, ripple_bin):
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if points < 8 or math.gcd(ripple_bin, points) != 1 or 2 * ripple_bin >= points:
        raise MeasureError(f"{points} samples and bin {ripple_bin} are not coherent")
    return 2 * float(np.abs(np.fft.rfft(samples - samples.mean())[ripple_bin])) / points


def measure_rejection(table, args):
    """Supply ripple over its image on the held samples, both read at CLK rising."""
    _, reads = clock_edges(table, args.first, args.count)
    pin = bin_amplitude(sample(table["time"], table[args.supply], reads), args.bin)
    if pin < 1e-3:
        raise MeasureError(f"no ripple on {args.supply} at bin {args.bin}")
    held = bin_amplitude(sample(table["time"], table["out"], reads), args.bin)
    return {"rejection_db": 20 * math.log10(pin / max(held, 1e-12)),
            "held_ripple_mv": 1e3 * held}


def hold_windows(table):
    """Start and end of every hold (p2 high), the last one ending with the record."""
    level = table["vdd"][-1] / 2
    starts = crossings(table["time"], table["p2"], level, +1)
    ends = crossings(table["time"], table["p2"], level, -1)
    windows = []
    for start in starts:
        later = ends[ends > start]
        windows.append((start, later[0] if len(later) else table["time"][-1]))
    return windows


def measure_settling(table, args):
    holds = [start for start, stop in hold_windows(table) if stop - start >= args.long_hold * 1e-9]
    if len(holds) != 2:
        raise MeasureError(f"{len(holds)} long holds found, 2 expected")
    figures = {}
    for read in (60, 80):
        errors = []
        for start in holds:
            final, early = sample(table["time"], table["out"], [start + 500e-9, start + read * 1e-9])
            errors.append(early - final)
        figures[f"error_{read}ns_mv"] = 1e3 * abs(worst(errors))
    return figures


def measure_droop(table, args):
    # a hold still open when the record ends has no read point
    windows = [window for window in hold_windows(table) if window[1] < table["time"][-1]]
    if not windows:
        raise MeasureError("no hold found")
    start, stop = max(windows, key=lambda window: window[1] - window[0])
    if stop - start < 10e-6:
        raise MeasureError("no stretched hold of 10 us")
    reads = crossings(table["time"], table["clk"], table["dvdd"][-1] / 2, +1)
    reads = reads[(reads > start) & (reads < stop + 1e-9)]
    if len(reads) == 0:
        raise MeasureError("no CLK rising edge ends the stretch")
    begin, end = sample(table["time"], table["out"], [start + 80e-9, reads[-1]])
    return {"droop_mv": 1e3 * abs(end - begin), "stretch_us": 1e6 * (stop - start)}


def measure_startup(table, args):
    time = table["time"]
    start = crossings(time, table["vdd"], 0.01 * table["vdd"][-1], +1)
    if len(start) == 0:
        raise MeasureError("supply never ramps")
    settle = 0.0
    for name in args.nodes:
        if name not in table:
            raise MeasureError(f"missing column {name}")
        value = table[name]
        if name in args.from_supply:
            value = table["vdd"] - value
        settle = max(settle, settle_time(time, value, start[0], 0.01))
    return {"bias_settle_ns": 1e9 * settle}


def measure_common_mode(table, args):
    """Output common mode less VCM, read at CLK rising as the held samples are."""
    _, reads = clock_edges(table, args.first, args.count)
    return {"cm_error_mv": 1e3 * worst(sample(table["time"], common_mode(table), reads))}


def measure_cm_startup(table, args):
    """Clocks from the supply ramp until every later held sample up to the read window's end has its
    common mode within tolerance of VCM."""
    _, reads = clock_edges(table, 0, args.first + args.count)
    error = np.abs(sample(table["time"], common_mode(table), reads))
    outside = np.nonzero(error > 1e-3 * args.tolerance_mv)[0]
    if len(outside) and outside[-1] == len(error) - 1:
        raise NoFigure(f"common mode still {1e3 * error[-1]:.3g} mV from VCM at the last read")
    return {"cm_settle_clocks": float(outside[-1] + 2 if len(outside) else 1)}


def measure_power(table, args):
    falls = clock_falls(table, args.first, args.count + 1)
    start, stop = falls[0], falls[-1]
    power = -(table["vdd"] * table["i_avdd"] + table["dvdd"] * table["i_dvdd"])
    total = average(table["time"], power, start, stop)
    return {"total_mw": 1e3 * total,
            "avdd_ma": -1e3 * average(table["time"], table["i_avdd"], start, stop),
            "dvdd_ma": -1e3 * average(table["time"], table["i_dvdd"], start, stop)}


BENCHES = {
    "transfer": (measure_transfer, ["clk", "dvdd", "vsrc", "out"]),
    "offset": (measure_offset, ["clk", "dvdd", "vsrc", "out"]),
    "thd": (measure_thd, ["clk", "dvdd", "out"]),
    "settling": (measure_settling, ["vdd", "p2", "out"]),
    "droop": (measure_droop, ["vdd", "dvdd", "p2", "clk", "out"]),
    "startup": (measure_startup, ["vdd"]),
    "power": (measure_power, ["clk", "dvdd", "vdd", "i_avdd", "i_dvdd"]),
    "supply": (measure_rejection, ["clk", "dvdd", "vdd", "out"]),
    "common_mode": (measure_common_mode, ["clk", "dvdd", "outp", "outn", "vcm"]),
    "cm_startup": (measure_cm_startup, ["clk", "dvdd", "outp", "outn", "vcm"]),
}

DIFFERENTIAL = {"out": ["outp", "outn"], "vsrc": ["vsrcp", "vsrcn"]}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", nargs="+", choices=sorted(BENCHES))
    parser.add_argument("--file", default=None)
    parser.add_argument("--first", type=int, default=3)
    parser.add_argument("--count", type=int, default=1)
    parser.add_argument("--bin", type=int, default=7)
    parser.add_argument("--long-hold", type=float, default=900)
    parser.add_argument("--nodes", nargs="*", default=[])
    parser.add_argument("--from-supply", nargs="*", default=[])
    parser.add_argument("--supply", choices=["vdd", "dvdd"], default="vdd")
    parser.add_argument("--differential", action="store_true", help="read outp - outn (and vsrcp - vsrcn) as out (and vsrc)")
    parser.add_argument("--tolerance-mv", type=float, default=10)
    parser.add_argument("--prefix", default="", help="put before every figure's name, for two readings of one record")
    args = parser.parse_args(argv)

    # several benches read one record, named after the first
    name = args.bench[0]
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{name}.txt")
    columns = []
    for bench in args.bench:
        for column in BENCHES[bench][1]:
            columns += DIFFERENTIAL.get(column, [column]) if args.differential else [column]
    figures = {}
    try:
        table = read_table(path, list(dict.fromkeys(columns)))
        if args.differential:
            table = differential(table)
        for bench in args.bench:
            name = bench
            try:
                found = BENCHES[bench][0](table, args)
            except NoFigure as reason:
                print(f"note: {bench}: {reason}, so its figure is left out", file=sys.stderr)
                continue
            for figure, value in found.items():
                if figure in figures:
                    raise MeasureError(f"{figure} given twice")
                if not math.isfinite(value):
                    raise MeasureError(f"{figure} is not finite")
                figures[figure] = value
    except MeasureError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{args.prefix}{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
