"""Passive primitives: MIM capacitor rows and resistor serpentines, as sizes descriptions."""

import math
import re

from . import order, prims

# cap_cmim of the kit's models: 1.5 fF/um^2 of area and 40 aF/um of perimeter
MIM_AREA = 1.5
MIM_PERIMETER = 0.04
MIM_SIDE_RANGE = (1.14, 75.0)
MIM_GRID = 0.005

# the model widens every body twice by the kit's width delta, once in the subcircuit and once in r3_cmc
RESISTORS = {
    "rsil": {"sheet": 7.0, "end": 4.5, "widen": 0.02},
    "rppd": {"sheet": 260.0, "end": 35.0, "widen": 0.012},
}
RESISTOR_MIN_W = 0.5
RESISTOR_MIN_L = 0.5
RESISTOR_MAX_L = 1000.0
RESISTOR_MAX_SEGMENTS = 200
SEGMENT_GAP = 1.0

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def parse_value(text, what):
    """A SPICE-style number such as 50f, 21.5k or 1.2meg; m is milli as in SPICE."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg]?)\s*", str(text), re.IGNORECASE)
    if not match:
        raise prims.SizeError(f"{what} {text!r} is not a number such as 50f or 21.5k")
    value = float(match.group(1)) * SUFFIXES[match.group(2).lower()]
    if not value > 0:
        raise prims.SizeError(f"{what} must be positive, got {text!r}")
    return value


def snap(value, grid):
    return round(round(value / grid) * grid, 4)


def mim_capacitance(w, l):
    """Capacitance in fF of one cmim of w by l um."""
    return MIM_AREA * w * l + 2 * MIM_PERIMETER * (w + l)


def mim_side(capacitance):
    """Side in um of the square cmim closest to capacitance in fF."""
    perimeter = 4 * MIM_PERIMETER
    side = (-perimeter + math.sqrt(perimeter**2 + 4 * MIM_AREA * capacitance)) / (2 * MIM_AREA)
    side = snap(side, MIM_GRID)
    low, high = MIM_SIDE_RANGE
    if not low <= side <= high:
        raise prims.SizeError(
            f"a unit of {capacitance:g} fF needs a side of {side:g} um, outside the kit's cmim range of {low:g} um to {high:g} um"
        )
    return side


def mim_row(cell, capacitance, units, dummy_count, nets, ports):
    """Capacitors of capacitance fF each, split in units square cmims on one row with dummies at both ends.

    nets gives (name, top, bottom) for each capacitor. Two capacitors of an even unit
    count are placed ABBA, so their centroids coincide; one capacitor is placed alone.
    """
    if not isinstance(units, int) or units <= 0:
        raise prims.SizeError(f"the unit count must be a positive integer, got {units!r}")
    if not isinstance(dummy_count, int) or dummy_count < 0:
        raise prims.SizeError(f"the dummy count must be a whole number, got {dummy_count!r}")
    if len(nets) not in (1, 2):
        raise prims.SizeError(f"a MIM row holds one capacitor or a pair, got {len(nets)}")
    side = mim_side(capacitance / units)
    names = [name for name, _, _ in nets]
    devices = [{"name": name, "w": side, "l": side, "units": units, "top": top, "bottom": bottom}
               for name, top, bottom in nets]

    centroid = []
    if len(nets) == 2 and units % 2 == 0:
        row = order.centroid("ABBA", names, units)
        centroid = [names]
    elif len(nets) == 2 and units == 1:
        row = list(names)
    elif len(nets) == 2:
        raise prims.SizeError(f"a matched pair needs an even unit count or one unit each, got {units}")
    else:
        row = names * units

    dummy = {"w": side, "l": side, "units": 1, "top": "vss", "bottom": "vss"}
    dummies = {side_name: [dict(dummy, name=f"D{side_name[0].upper()}{index + 1}") for index in range(dummy_count)]
               for side_name in ("left", "right")}

    on_devices = {device[terminal] for device in devices for terminal in ("top", "bottom")} | {"vss"}
    missing = [port for port in ports if port not in on_devices]
    if missing:
        raise prims.SizeError(f"{cell}: ports {missing} are on no device")
    return {
        "cell": cell,
        "kind": "mim_row",
        "kit": prims.KIT,
        "unit": "um",
        "capacitance_ff": capacitance,
        "unit_capacitance_ff": round(mim_capacitance(side, side), 4),
        "ports": list(ports),
        "devices": devices,
        "dummies": dummies,
        "order": row,
        "centroid": centroid,
        "ring": "vss",
    }


def mim(cell, capacitance, pair, units, dummy_count):
    """The sugrid prim mim cell: one capacitor (top, bottom) or a matched pair (top_a, bottom_a, top_b, bottom_b)."""
    if pair:
        nets = [("CA", "top_a", "bottom_a"), ("CB", "top_b", "bottom_b")]
    else:
        nets = [("C", "top", "bottom")]
    ports = [net for _, top, bottom in nets for net in (top, bottom)] + ["vss"]
    return mim_row(cell, capacitance, units, dummy_count, nets, ports)


def segment_resistance(kind, w, l):
    """Resistance in Ohm of one straight segment of w by l um, heads included."""
    data = RESISTORS[kind]
    return data["sheet"] * l / (w + data["widen"]) + 2 * data["end"] / w


def serpentine(cell, kind, resistance, w, segments=None, ports=("plus", "minus", "vss")):
    """resistance Ohm of kind in straight segments of width w um joined in series.

    Without a segment count, the count is chosen so that the serpentine is about square.
    """
    if kind not in RESISTORS:
        raise prims.SizeError(f"unknown resistor type {kind!r}: use {' or '.join(RESISTORS)}")
    if not w >= RESISTOR_MIN_W:
        raise prims.SizeError(f"a {kind} must be at least {RESISTOR_MIN_W:g} um wide, got {w:g} um")
    if not prims._on_grid(w):
        raise prims.SizeError(f"the width {w:g} um must be a multiple of {prims.GRID:g} um")
    data = RESISTORS[kind]
    per_length = data["sheet"] / (w + data["widen"])
    heads = 2 * data["end"] / w
    if segments is None:
        length = max(resistance - heads, 0) / per_length
        segments = min(RESISTOR_MAX_SEGMENTS, max(1, round(math.sqrt(length / (w + SEGMENT_GAP)))))
    if not isinstance(segments, int) or not 0 < segments <= RESISTOR_MAX_SEGMENTS:
        raise prims.SizeError(f"the segment count must be a whole number from 1 to {RESISTOR_MAX_SEGMENTS}, got {segments!r}")
    length = snap((resistance / segments - heads) / per_length, prims.GRID)
    if length < RESISTOR_MIN_L:
        raise prims.SizeError(
            f"{resistance:g} Ohm of {kind} {w:g} um wide in {segments} segments gives segments of {length:g} um,"
            f" under the kit's {RESISTOR_MIN_L:g} um"
        )

    if length > RESISTOR_MAX_L:
        raise prims.SizeError(
            f"{resistance:g} Ohm of {kind} {w:g} um wide in {segments} segments gives segments of {length:g} um,"
            f" over the kit's {RESISTOR_MAX_L:g} um"
        )

    plus, minus, bulk = ports
    nodes = [plus] + [f"n{index}" for index in range(1, segments)] + [minus]
    devices = [{"name": f"R{index + 1}", "w": w, "l": length, "plus": nodes[index], "minus": nodes[index + 1],
                "bulk": bulk} for index in range(segments)]
    return {
        "cell": cell,
        "kind": "res_serpentine",
        "kit": prims.KIT,
        "unit": "um",
        "type": kind,
        "resistance_ohm": resistance,
        "drawn_ohm": round(segments * segment_resistance(kind, w, length), 3),
        "segment_gap": SEGMENT_GAP,
        "ports": list(ports),
        "devices": devices,
        "order": [device["name"] for device in devices],
        "centroid": [],
        "ring": bulk,
    }
