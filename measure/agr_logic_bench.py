#!/usr/bin/env python3
"""Self-checking bench of agr_logic around the model, and its reset test in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BENCHES = (
    ("agr_logic_tb", ["benches/agr_logic_tb.sv", "model/agr_top_model.sv", "rtl/agr_logic.sv"], "failures"),
    ("agr_logic_reset_tb", ["benches/agr_logic_reset_tb.sv", "rtl/agr_logic.sv"], "reset_unknowns"),
)


class BenchError(Exception):
    pass


def read_figure(text, name):
    # a line that starts with the name and '=' must carry exactly one count
    lines = [line for line in text.splitlines() if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise BenchError(f"no {name} line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} {name} lines")
    match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\d+)\s*$", lines[0])
    if not match:
        raise BenchError(f"garbled line: {lines[0].strip()}")
    return int(match.group(1))


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            universal_newlines=True)
    with open(os.path.join(folder, log), "a") as handle:
        handle.write("$ " + " ".join(command) + "\n" + result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: agr_logic_bench.py PARAMETERS_FILE [WORKDIR]", file=sys.stderr)
        return 2
    parameters = os.path.abspath(argv[0])
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    folder = os.path.abspath(folder)
    try:
        if not os.path.isfile(parameters):
            raise BenchError(f"{parameters}: no such file")
        os.makedirs(folder, exist_ok=True)
        figures = []
        for name, sources, figure in BENCHES:
            log = name + ".log"
            if os.path.exists(os.path.join(folder, log)):
                os.remove(os.path.join(folder, log))
            image = os.path.join(folder, name + ".vvp")
            run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", image]
                + [os.path.join(ROOT, source) for source in sources], folder, log)
            text = run(["vvp", "-n", image, "+agr_parameters=" + parameters], folder, log)
            try:
                figures.append((figure, read_figure(text, figure)))
            except BenchError as error:
                raise BenchError(f"{name}: {error}")
    except BenchError as error:
        print(f"agr_logic_bench: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
