#!/usr/bin/env python3
"""Merges the parallel MOS fingers of Magic's netlist of one drawn cell, and
takes out the loose metal that Magic ties to ground through 1e15 ohm.

    python3 layout/merge_fingers.py build/extracted/agr_core.spice build/extracted/agr_core_merged.spice
"""

import argparse
import os
import re
import sys
import tempfile
from decimal import Decimal, InvalidOperation

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
KEPT_MODELS = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}
KEPT_LETTERS = "CR"

SIZES = ("ad", "pd", "as", "ps", "w", "l")
OPTIONAL = ("ng", "pre_layout")
SUMMED = ("w", "ad", "pd", "as", "ps")
SWAPPED = {"w": "w", "ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}
SCALES = {"ad": ("p", Decimal("1e-12")), "as": ("p", Decimal("1e-12")),
          "pd": ("u", Decimal("1e-6")), "ps": ("u", Decimal("1e-6")), "w": ("u", Decimal("1e-6"))}

SUFFIXES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "mil": "25.4e-6",
            "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)


class NetlistError(Exception):
    def __init__(self, number, text, reason):
        super().__init__(f"line {number}: {reason}: {text}")


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SUFFIXES[match[2].lower()] if match[2] else "1"
    return Decimal(match[1]) * Decimal(scale)


def spice(number, unit):
    scaled = (number / SCALES[unit][1]).normalize()
    return format(scaled, "f") + SCALES[unit][0]


class Finger:
    def __init__(self, number, text, words):
        self.number, self.text = number, text
        self.name, self.drain, self.gate, self.source, self.bulk, self.model = words[:6]
        self.keys, self.values = [], {}
        for word in words[6:]:
            key, equals, raw = word.partition("=")
            key = key.lower()
            if not equals or not raw:
                raise NetlistError(number, text, f"'{word}' is no parameter")
            if key not in SIZES + OPTIONAL:
                raise NetlistError(number, text, f"unknown parameter {key}")
            if key in self.values:
                raise NetlistError(number, text, f"{key} is given twice")
            self.keys.append(key)
            self.values[key] = raw
        missing = [key for key in SIZES if key not in self.values]
        if missing:
            raise NetlistError(number, text, f"no {', '.join(missing)}")
        try:
            self.sizes = {key: value(self.values[key]) for key in SIZES}
            fingers = value(self.values.get("ng", "1"))
        except (ValueError, InvalidOperation) as error:
            raise NetlistError(number, text, f"'{error}' is not a number") from None
        if fingers < 1 or fingers != fingers.to_integral_value():
            raise NetlistError(number, text, "ng is not a whole number of fingers")
        self.fingers = int(fingers)

    def group(self):
        return (self.model, self.sizes["l"], self.gate, self.bulk, frozenset((self.drain, self.source)),
                self.values.get("pre_layout"))


class Device:
    def __init__(self, first):
        self.first = first
        self.sizes = dict(first.sizes)
        self.fingers = first.fingers
        self.count = 1

    def add(self, finger):
        # a finger drawn the other way round gives its drain side to the merged source
        swapped = finger.drain != self.first.drain
        for key in SUMMED:
            self.sizes[SWAPPED[key] if swapped else key] += finger.sizes[key]
        self.fingers += finger.fingers
        self.count += 1

    def text(self):
        first = self.first
        if self.count == 1:
            return first.text
        keys = list(first.keys)
        if "ng" not in keys:
            keys.insert(keys.index("l") + 1, "ng")
        fields = []
        for key in keys:
            if key in SUMMED:
                fields.append(f"{key}={spice(self.sizes[key], key)}")
            elif key == "ng":
                fields.append(f"ng={self.fingers}")
            else:
                fields.append(f"{key}={first.values[key]}")
        return " ".join([first.name, first.drain, first.gate, first.source, first.bulk, first.model, *fields])


def statements(lines):
    """Physical lines joined at '+' continuations, as (line number, text, lines)."""
    joined = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            start, text, parts = joined[-1]
            joined[-1] = (start, f"{text} {stripped[1:].strip()}", parts + [line])
        else:
            joined.append((number, stripped, [line]))
    return joined


def floating_nets(joined):
    """Nets that Magic ties to ground only through its 1e15 ohm Rfloat, with no
    device and no port on them: the loose metal of the standard cells' fill."""
    tied, loose = {"0"}, set()
    for number, text, parts in joined:
        words = text.split("$")[0].split()
        if not words or words[0][0] in "*$":
            continue
        head = words[0].lower()
        nodes = [word for word in words[1:] if "=" not in word]
        if head == ".subckt":
            tied.update(nodes[1:])
        elif head.startswith("rfloat") and len(nodes) >= 2:
            loose.update(nodes[:2])
        elif head[0] == "x":
            tied.update(nodes[:-1])
        elif head[0] in "r" and len(nodes) >= 2:
            tied.update(nodes[:2])
    return loose - tied


def eliminate(capacitors, floating):
    """The capacitors between the other nets that leave the same charges as the
    given ones, each floating net taken out in turn by series combination."""
    linked = {}
    for first, second, farads in capacitors:
        if first != second:
            linked.setdefault(first, {}).setdefault(second, Decimal(0))
            linked.setdefault(second, {}).setdefault(first, Decimal(0))
            linked[first][second] += farads
            linked[second][first] += farads
    for net in sorted(floating & set(linked), key=lambda name: (len(linked[name]), name)):
        neighbours = linked.pop(net)
        total = sum(neighbours.values())
        names = sorted(neighbours)
        for other in names:
            del linked[other][net]
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                if total > 0:
                    share = neighbours[first] * neighbours[second] / total
                    linked[first][second] = linked[first].get(second, Decimal(0)) + share
                    linked[second][first] = linked[second].get(first, Decimal(0)) + share
    return sorted((first, second, farads) for first, others in linked.items()
                  for second, farads in others.items() if first < second and farads > 0)


def merge(lines):
    """Returns the merged lines, the counts of MOS lines read and written, and
    the count of floating nets taken out with the capacitance that was on them."""
    entries, devices, read, written = [], {}, 0, 0
    joined = statements(lines)
    floating = floating_nets(joined)
    dropped = Decimal(0)
    loose = []

    for number, text, parts in joined:
        # fingers merge only inside one subcircuit
        if text.lower().startswith((".subckt", ".ends")):
            written += len(devices)
            devices = {}
        words = text.split()
        if floating and len(words) >= 3 and text[0].upper() in KEPT_LETTERS and set(words[1:3]) & floating:
            if text[0].upper() == "C":
                try:
                    loose.append((words[1], words[2], value(words[3])))
                except (IndexError, ValueError, InvalidOperation):
                    raise NetlistError(number, text, "a capacitor needs a value") from None
                dropped += loose[-1][2]
            continue
        if not text or text[0] in "*.$" or text[0].upper() in KEPT_LETTERS:
            entries.extend(parts)
            continue
        if text[0].upper() != "X":
            raise NetlistError(number, text, f"unknown element {text.split()[0]}")
        words = text.split("$")[0].split()
        named = [word for word in words[1:] if "=" not in word]
        model = named[-1].lower() if named else ""
        if model in KEPT_MODELS:
            entries.extend(parts)
            continue
        if model not in MOS_MODELS:
            raise NetlistError(number, text, f"unknown model {model or '(none)'}")
        if len(named) != 5 or any("=" not in word for word in words[6:]):
            raise NetlistError(number, text, "a MOS device needs drain, gate, source and bulk")
        finger = Finger(number, text, words)
        read += 1
        key = finger.group()
        if key in devices:
            devices[key].add(finger)
        else:
            devices[key] = Device(finger)
            entries.append(devices[key])

    merged = [entry.text() if isinstance(entry, Device) else entry for entry in entries]
    lines = [line if line.endswith("\n") else line + "\n" for line in merged]

    # what the loose metal coupled between the other nets goes back in before
    # the last .ends
    if loose:
        ends = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
        series = eliminate(loose, floating)
        lines[ends:ends] = [f"Cfloat{index} {first} {second} {float(farads):.6g}\n"
                            for index, (first, second, farads) in enumerate(series)]
        dropped -= sum(farads for _, _, farads in series)
    return lines, read, written + len(devices), len(floating), dropped


def write(path, lines):
    """Written in full or not at all, so make never sees a partial netlist."""
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".merge_fingers.")
    try:
        with os.fdopen(handle, "w") as output:
            output.writelines(lines)
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel MOS fingers of an extracted netlist")
    parser.add_argument("netlist", help="Magic's netlist of the cell (build/extracted/CELL.spice)")
    parser.add_argument("merged", help="netlist to write (build/extracted/CELL_merged.spice)")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        merged, read, written, floating, dropped = merge(lines)
        write(args.merged, merged)
    except NetlistError as error:
        print(f"{args.netlist}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"{args.merged}: {read} MOS devices merged into {written}")
    if floating:
        print(f"{args.merged}: {floating} floating nets taken out in series, {float(dropped) * 1e15:.1f} fF less")
    return 0


if __name__ == "__main__":
    sys.exit(main())
