"""Capacitance of named nets to every other net, from an extracted netlist."""

import pathlib
import sys

from . import passives, prims
from .sim import deck


class InputError(Exception):
    pass


def value(text, where):
    try:
        return passives.parse_value(text, "capacitance")
    except prims.SizeError:
        raise InputError(f"{where}: {text!r} is not a capacitance") from None


def read(path):
    """{(net, net): farads} of the wiring capacitors (C elements) of one subcircuit, each pair sorted."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None
    pairs = {}
    inside = False
    for line in deck.logical_lines(text.splitlines()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise InputError(f"{path}: a second .subckt before .ends")
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not keyword.startswith("c"):
            continue
        if not inside or len(words) < 4:
            raise InputError(f"{path}: {line!r} is not 'Cname net net value' in a subcircuit")
        first, second = sorted(words[1:3])
        if first != second:
            pairs[(first, second)] = pairs.get((first, second), 0.0) + value(words[3], f"{path}: {words[0]}")
    if inside:
        raise InputError(f"{path}: .subckt without .ends")
    if not pairs:
        raise InputError(f"{path}: no wiring capacitors")
    return pairs


def of_net(pairs, net):
    """[(other net, farads)] of one net, largest first."""
    found = {}
    for (first, second), farads in pairs.items():
        if net in (first, second):
            other = second if first == net else first
            found[other] = found.get(other, 0.0) + farads
    if not found:
        raise InputError(f"net {net} has no wiring capacitors")
    return sorted(found.items(), key=lambda pair: (-pair[1], pair[0]))


def table(path, nets, named=None):
    """Markdown rows of each net's capacitance to the named nets (or every net) and in all, in fF."""
    pairs = read(path)
    rows = ["| Net | To | fF |", "| --- | --- | --- |"]
    for net in nets:
        found = of_net(pairs, net)
        for other, farads in found:
            if named is None or other in named:
                rows.append(f"| {net} | {other} | {farads * 1e15:.2f} |")
        rows.append(f"| {net} | all nets | {sum(farads for _, farads in found) * 1e15:.2f} |")
    return "\n".join(rows)


def run(args):
    try:
        named = args.to.split(",") if args.to else None
        print(table(args.netlist, args.nets.split(","), named))
    except InputError as error:
        print(f"sugrid coupling: {error}", file=sys.stderr)
        return 1
    return 0
