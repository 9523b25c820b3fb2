#!/usr/bin/env python3
"""Merge the parallel MOS fingers of a flat extracted netlist; every other line is kept as it is.

    python3 tools/merge_fingers.py build/extracted/chopper.spice build/merged/chopper.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)
SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
UNITS = {"w": ("u", 1e-6), "l": ("u", 1e-6), "ad": ("p", 1e-12), "as": ("p", 1e-12), "pd": ("u", 1e-6), "ps": ("u", 1e-6)}
SIZES = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def spice(name, value):
    suffix, scale = UNITS[name]
    return f"{value / scale:.6g}{suffix}"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class Finger:
    def __init__(self, line):
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5:
            raise NetlistError(f"a transistor needs four nets and a model: {line}")
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk, self.model = nodes
        self.params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                self.params[key.lower()] = value
        for key in ("w", "l"):
            if key not in self.params:
                raise NetlistError(f"{self.name} has no {key}")
        self.fingers = int(number(self.params.pop("ng", "1")))
        if self.fingers < 1 or number(self.params.get("m", "1")) != 1:
            raise NetlistError(f"{self.name} has an odd ng or m")
        self.sizes = {key: number(self.params.pop(key, "0")) for key in SIZES}
        self.length = number(self.params["l"])
        self.rest = {key: value for key, value in self.params.items() if key not in ("w", "l")}

    def shorted(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def key(self):
        width = round(self.sizes["w"] / self.fingers * 1e12)
        return (self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)),
                width, round(self.length * 1e12), tuple(sorted(self.rest.items())))


def merged(fingers):
    # The kit's PSP card divides the outer fringe capacitance by ng, so the
    # merged device has less gate capacitance than the same fingers one by
    # one (75 fF less on a chopper switch). It is what the schematic's ng gives.
    first = fingers[0]
    sizes = dict.fromkeys(SIZES, 0.0)
    for finger in fingers:
        flipped = finger.drain != first.drain
        sizes["w"] += finger.sizes["w"]
        sizes["ad"] += finger.sizes["as" if flipped else "ad"]
        sizes["as"] += finger.sizes["ad" if flipped else "as"]
        sizes["pd"] += finger.sizes["ps" if flipped else "pd"]
        sizes["ps"] += finger.sizes["pd" if flipped else "ps"]
    count = sum(finger.fingers for finger in fingers)
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model,
             f"w={spice('w', sizes['w'])}", f"l={spice('l', first.length)}", f"ng={count}"]
    words += [f"{key}={spice(key, sizes[key])}" for key in ("ad", "as", "pd", "ps")]
    words += [f"{key}={value}" for key, value in first.rest.items()]
    return " ".join(words)


def merge(text):
    """The netlist text with parallel fingers merged; raises NetlistError on anything it cannot read."""
    lines = logical_lines(text)
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("the netlist must hold exactly one .subckt with its .ends")

    groups, placed = {}, []
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if not (words and words[0][0] in "Xx" and any(MOS.fullmatch(word) for word in words)):
            placed.append(line)
            continue
        finger = Finger(line)
        # shorted dummies
        if finger.shorted():
            continue
        key = finger.key()
        if key not in groups:
            groups[key] = []
            placed.append(key)
        groups[key].append(finger)
    if not groups:
        raise NetlistError("the netlist holds no transistor")

    body = [merged(groups[item]) if isinstance(item, tuple) else item for item in placed]
    return "\n".join(lines[:starts[0] + 1] + body + lines[ends[0]:]) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        text = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* written by tools/merge_fingers.py from {source}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
