#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

CELL = "chop_stage"
PHASES = ["ph1", "ph1b", "ph2", "ph2b"]
# the ripple loop holds cp and cn at one reference level while the clock is held, so the pair counts
# as one line. each gate alone couples more to its own drain, which the pair's mirror image cancels
LINES = {**{phase: (phase,) for phase in PHASES}, "correction": ("cp", "cn")}
SIDES = {"g": ("g1", "g2"), "d": ("d1", "d2")}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
TWO_NODES = "crldvi"


class NetlistError(Exception):
    pass


def value_of(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(text, cell=CELL):
    """Nets of the subcircuit and the summed capacitance of each pair of nets."""
    nets, capacitance = set(), {}
    inside = found = False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if inside:
                raise NetlistError(f"nested .subckt: {line!r}")
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            if inside:
                nets.update(word for word in words[2:] if "=" not in word)
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("."):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if words[0][0] in TWO_NODES:
            if len(positional) < 2:
                raise NetlistError(f"element with fewer than two nodes: {line!r}")
            nodes = positional[:2]
        elif words[0][0] in "xm":
            if len(positional) < 2:
                raise NetlistError(f"instance without nodes: {line!r}")
            nodes = positional[:-1]
        else:
            raise NetlistError(f"element of unknown kind: {line!r}")
        nets.update(nodes)
        if words[0][0] != "c":
            continue
        if len(words) != 4:
            raise NetlistError(f"capacitor without a single plain value: {line!r}")
        value = value_of(words[3][2:] if words[3].startswith("c=") else words[3])
        pair = frozenset(nodes)
        capacitance[pair] = capacitance.get(pair, 0.0) + value
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    return nets, capacitance


def couplings(nets, capacitance):
    """Coupling in fF of each line to each side, checked for an extracted netlist."""
    if not capacitance:
        raise NetlistError("no capacitor at all: a netlist without layout has no coupling to measure")
    members = [member for group in LINES.values() for member in group]
    for name in members + [net for pair in SIDES.values() for net in pair]:
        if name not in nets:
            raise NetlistError(f"net {name} not found")
    for member in members:
        if not any(member in pair for pair in capacitance):
            raise NetlistError(f"{member} is on no capacitor, so this netlist was not extracted from a layout")
    table = {}
    for line, group in LINES.items():
        for pair in SIDES.values():
            for net in pair:
                table[line, net] = sum(capacitance.get(frozenset((member, net)), 0.0) for member in group) * 1e15
    return table


def worst(table):
    return {
        side: max(abs(table[line, first] - table[line, second]) for line in LINES)
        for side, (first, second) in SIDES.items()
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path:
            raise NetlistError("no netlist: SIGNOFF_NETLIST is not set")
        if not Path(path).is_file():
            raise NetlistError(f"netlist {path} not found")
        table = couplings(*read_cell(Path(path).read_text()))
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for (line, net), value in table.items():
        print(f"{line}_{net}_ff = {value:.4f}")
    for side, value in worst(table).items():
        print(f"coupling_{side}_ff = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
