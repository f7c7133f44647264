"""Capacitance of an extracted netlist, read by net: a net's pieces (NET__*) count as the net."""
import re
from collections import defaultdict
from pathlib import Path

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18, "": 1.0}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", re.IGNORECASE)


class ParasiticsError(ValueError):
    """An extracted netlist that cannot be read."""


def spice_number(word):
    """A SPICE value such as 2.5e-15 or 2.5f; anything else raises ValueError."""
    match = _NUMBER.fullmatch(word)
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def net_of(node):
    return node.split("__")[0]


def couplings(netlist):
    """{(net, other): fF} of every capacitor between two different nets, each pair once and in sorted order
    of the lower-case names; SPICE names are case-blind, so nets are matched in lower case."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no extracted netlist {netlist}")
    pairs = defaultdict(float)
    read = 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ParasiticsError(f"cannot read capacitor line {line!r}")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise ParasiticsError(f"cannot read capacitor line {line!r}") from None
        read += 1
        first, second = sorted(net_of(word).lower() for word in words[1:3])
        if first != second:
            pairs[first, second] += value * 1e15
    if not read:
        raise ParasiticsError(f"{netlist} holds no capacitor")
    return dict(pairs)


def wiring_capacitance(netlist, nets):
    """Extracted capacitance from each of the nets' pieces to every other net, in fF."""
    totals = {net: 0.0 for net in nets}
    for pair, value in couplings(netlist).items():
        for net in nets:
            if net.lower() in pair:
                totals[net] += value
    return totals


def neighbours(netlist, net):
    """{other net: fF} of the capacitance between net and each other net, greatest first."""
    found = {}
    for (first, second), value in couplings(netlist).items():
        if net.lower() == first:
            found[second] = value
        elif net.lower() == second:
            found[first] = value
    return dict(sorted(found.items(), key=lambda item: -item[1]))
