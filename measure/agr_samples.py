#!/usr/bin/env python3
"""Mean, sigma and largest sample of one figure over the mismatch runs of a bench.

Reads post.log or run.log of every sample folder (CORNER_sample_N) under the
bench's folder. A sample without the figure, or a folder with no samples, is
an error.
"""

import argparse
import glob
import math
import os
import re
import sys


class SampleError(Exception):
    pass


def figure_of(folder, name):
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)$", re.M)
    for log in ("post.log", "run.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            with open(path) as handle:
                found = pattern.findall(handle.read())
            if found:
                try:
                    value = float(found[-1])
                except ValueError:
                    raise SampleError(f"{path}: {name} is not a number")
                if not math.isfinite(value):
                    raise SampleError(f"{path}: {name} is not finite")
                return value
    raise SampleError(f"{folder}: no {name}")


def summary(folder, corner, name):
    samples = glob.glob(os.path.join(folder, f"{corner}_sample_*"))
    if not samples:
        raise SampleError(f"{folder}: no samples at {corner}")
    values = {}
    for path in samples:
        number = int(path.rsplit("_", 1)[1])
        values[number] = figure_of(path, name)
    count = len(values)
    mean = sum(values.values()) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values.values()) / (count - 1)) if count > 1 else 0.0
    worst = max(values, key=lambda number: abs(values[number]))
    return {"samples": count, "mean": mean, "sigma": sigma, "worst_sample": worst, "worst": values[worst]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("figure")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        result = summary(args.folder, args.corner, args.figure)
    except SampleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{args.figure}_{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
