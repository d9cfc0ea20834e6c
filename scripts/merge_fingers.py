"""Finger merging of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parameters(words):
    found = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"expected name=value, found {word!r}")
        name, text = word.split("=", 1)
        found[name.lower()] = text
    return found


def merge(text):
    """The netlist with parallel MOS fingers joined into one device and parallel capacitors summed.

    Fingers join when their model, length, gate and bulk agree and they share the same two channel nodes
    in either order. The joined device keeps the first finger's drain and collects each finger's
    junction area and perimeter on that side.
    """
    out = []
    devices = {}
    capacitors = {}
    order = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            inside = True
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            for kind, key in order:
                out.append(devices[key].line() if kind == "mos" else capacitors[key].line())
            devices.clear()
            capacitors.clear()
            order.clear()
            inside = False
            out.append(line)
            continue
        if not inside or not words or words[0].startswith("*"):
            out.append(line)
            continue
        name = words[0]
        if name[0] in "Xx" and len(words) >= 6 and words[5] in MOS_MODELS:
            finger = Finger(words)
            key = finger.key()
            if key in devices:
                devices[key].add(finger)
            else:
                devices[key] = Device(finger)
                order.append(("mos", key))
        elif name[0] in "Cc":
            if len(words) != 4:
                raise NetlistError(f"unreadable capacitor: {line!r}")
            key = frozenset(words[1:3])
            if len(key) == 1:
                continue
            if key in capacitors:
                capacitors[key].farads += value(words[3])
            else:
                capacitors[key] = Capacitor(name, words[1], words[2], value(words[3]))
                order.append(("cap", key))
        else:
            out.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


class Finger:
    def __init__(self, words):
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk, self.model = words[1:6]
        found = parameters(words[6:])
        try:
            self.width = value(found.pop("w"))
            self.length = value(found.pop("l"))
            self.fingers = int(round(value(found.pop("ng", "1"))))
            self.drain_area = value(found.pop("ad", "0"))
            self.source_area = value(found.pop("as", "0"))
            self.drain_perimeter = value(found.pop("pd", "0"))
            self.source_perimeter = value(found.pop("ps", "0"))
        except KeyError as missing:
            raise NetlistError(f"{self.name} has no {missing.args[0]}") from None
        if "m" in found:
            raise NetlistError(f"{self.name} has m=, which this merge does not handle")
        self.rest = found

    def key(self):
        return (self.model, round(self.length * 1e9, 3), self.gate, self.bulk,
                frozenset((self.drain, self.source)), tuple(sorted(self.rest.items())))


class Device:
    def __init__(self, finger):
        self.first = finger
        self.drain, self.source = finger.drain, finger.source
        self.width = 0.0
        self.fingers = 0
        self.drain_area = self.source_area = self.drain_perimeter = self.source_perimeter = 0.0
        self.add(finger)

    def add(self, finger):
        self.width += finger.width
        self.fingers += finger.fingers
        if finger.drain == self.drain:
            self.drain_area += finger.drain_area
            self.source_area += finger.source_area
            self.drain_perimeter += finger.drain_perimeter
            self.source_perimeter += finger.source_perimeter
        else:
            self.drain_area += finger.source_area
            self.source_area += finger.drain_area
            self.drain_perimeter += finger.source_perimeter
            self.source_perimeter += finger.drain_perimeter

    def line(self):
        first = self.first
        rest = " ".join(f"{name}={text}" for name, text in first.rest.items())
        return (f"{first.name} {self.drain} {first.gate} {self.source} {first.bulk} {first.model} "
                f"ad={self.drain_area:.6g} pd={self.drain_perimeter:.6g} as={self.source_area:.6g} "
                f"ps={self.source_perimeter:.6g} w={self.width:.6g} l={first.length:.6g} ng={self.fingers}"
                + (f" {rest}" if rest else ""))


class Capacitor:
    def __init__(self, name, first, second, farads):
        self.name, self.first, self.second, self.farads = name, first, second, farads

    def line(self):
        return f"{self.name} {self.first} {self.second} {self.farads:.6g}"


def main():
    parser = argparse.ArgumentParser(description="Join parallel fingers of an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    text = arguments.netlist.read_text()
    merged = merge(text)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(merged)
    before = sum(1 for line in logical_lines(text) if line[:1] in "XxCc")
    after = sum(1 for line in logical_lines(merged) if line[:1] in "XxCc")
    print(f"merge_fingers: {arguments.netlist} has {before} devices and capacitors, {arguments.out} has {after}",
          flush=True)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
