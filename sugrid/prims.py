"""Primitive descriptions: the devices, nets and finger order that the netlist and layout generators read."""

import string

from . import order

KIT = "ihp-sg13g2"
LENGTH_RANGE = (0.13, 10.0)
MIN_FINGER_WIDTH = 0.15
GRID = 0.01
BULK = {"nmos": "vss", "pmos": "vdd"}


class SizeError(ValueError):
    pass


def check_kit(kit):
    if kit != KIT:
        raise SizeError(f"unknown kit {kit!r}: sugrid builds for {KIT} only")


def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def device(name, w, l, fingers, drain, gate, source):
    """One MOS of total width w and length l in um, drawn as fingers of w / fingers."""
    if not isinstance(fingers, int) or fingers <= 0:
        raise SizeError(f"{name}: the finger count must be a positive integer, got {fingers!r}")
    if not w > 0:
        raise SizeError(f"{name}: the width must be positive, got {w} um")
    if not l > 0:
        raise SizeError(f"{name}: the length must be positive, got {l} um")
    low, high = LENGTH_RANGE
    if not low <= l <= high:
        raise SizeError(
            f"{name}: L = {l:g} um is outside the kit model's range of {low:g} um to {high:g} um"
        )
    finger = w / fingers
    if finger < MIN_FINGER_WIDTH:
        raise SizeError(f"{name}: a finger of {finger:g} um is narrower than {MIN_FINGER_WIDTH:g} um")
    if not _on_grid(finger) or not _on_grid(l):
        raise SizeError(f"{name}: finger width {finger:g} um and length {l:g} um must be multiples of {GRID:g} um")
    return {"name": name, "w": round(w, 4), "l": round(l, 4), "fingers": fingers, "d": drain, "g": gate, "s": source}


def dummies(row, devices, count, bulk):
    """count dummy fingers at each end of the row, each the size of its neighbour, every terminal on bulk."""
    if not isinstance(count, int) or count < 0:
        raise SizeError(f"the dummy count must be a whole number, got {count!r}")
    by_name = {entry["name"]: entry for entry in devices}
    sides = {}
    for side, neighbour in (("left", by_name[row[0]]), ("right", by_name[row[-1]])):
        width = neighbour["w"] / neighbour["fingers"]
        sides[side] = [
            device(f"D{side[0].upper()}{index + 1}", width, neighbour["l"], 1, bulk, bulk, bulk) for index in range(count)
        ]
    return sides


def _mos(mos):
    if mos not in BULK:
        raise SizeError(f"unknown device type {mos!r}: use nmos or pmos")
    return BULK[mos]


def _sizes(cell, mos, devices, row, dummy_count, ports):
    bulk = _mos(mos)
    nets = {entry[terminal] for entry in devices for terminal in "dgs"} | {bulk}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SizeError(f"{cell}: ports {missing} are on no device")
    return {
        "cell": cell,
        "kind": "mos_row",
        "kit": KIT,
        "unit": "um",
        "mos": mos,
        "bulk": bulk,
        "ports": list(ports),
        "devices": devices,
        "dummies": dummies(row, devices, dummy_count, bulk),
        "order": row,
        "centroid": order.matched_groups(row, lambda name: _finger_size(devices, name)),
        "ring": bulk,
    }


def _finger_size(devices, name):
    entry = next(entry for entry in devices if entry["name"] == name)
    return round(entry["w"] / entry["fingers"], 4), entry["l"]


def pair(cell, mos, w, l, fingers, pattern, dummy_count, count=2, nets=None, ports=None):
    """count matched devices of width w each, in a common-centroid finger order.

    nets gives (name, drain, gate, source) for each device; by default device X has
    drain dX and gate gX, and all share the source s.
    """
    if not isinstance(count, int) or count < 2:
        raise SizeError(f"a matched group needs at least two devices, got {count!r}")
    letters = string.ascii_lowercase[:count]
    if nets is None:
        nets = [(f"M{letter.upper()}", f"d{letter}", f"g{letter}", "s") for letter in letters]
    devices = [device(name, w, l, fingers, drain, gate, source) for name, drain, gate, source in nets]
    try:
        row = order.centroid(pattern, [name for name, *_ in nets], fingers)
    except order.OrderError as error:
        raise SizeError(str(error)) from None
    if ports is None:
        ports = [f"d{letter}" for letter in letters] + [f"g{letter}" for letter in letters] + ["s", BULK.get(mos, "")]
    return _sizes(cell, mos, devices, row, dummy_count, ports)


def parse_ratio(text):
    parts = str(text).split(":")
    try:
        output, reference = (int(part) for part in parts)
    except ValueError:
        raise SizeError(f"a ratio is written OUTPUT:REFERENCE in whole numbers, such as 3:1, got {text!r}") from None
    if output <= 0 or reference <= 0:
        raise SizeError(f"both sides of a mirror ratio must be positive, got {text!r}")
    return output, reference


def mirror(cell, mos, w, l, ratio, cascode, interdigitate, dummy_count, cascode_w=None, cascode_l=None):
    """One current mirror of ratio OUTPUT:REFERENCE, each unit of the ratio w / l in two fingers.

    With cascode, the reference is closed through its cascode (gate vcas) and the
    output has one too, the low-voltage cascode mirror.
    """
    output, reference = parse_ratio(ratio)
    rail = _mos(mos)
    group = {"output": "MO", "reference": "MR", "out": "out", "in": "in", "gate": "in"}
    if cascode:
        group.update(reference_cascode="MRC", output_cascode="MOC")
    return mirror_array(cell, mos, w, l, [(group, output, reference)], interdigitate, dummy_count,
                        cascode_w or w, cascode_l or l, ports=None, rail=rail)


def mirror_array(cell, mos, w, l, groups, interdigitate, dummy_count, cascode_w, cascode_l, ports=None, rail=None):
    """Mirrors that share one row; each group is (nets, output units, reference units).

    nets names the devices (output, reference, and optionally reference_cascode and
    output_cascode) and the nets in (reference input), out (output) and, where the
    names differ from the defaults, the inner nets.
    """
    rail = rail or _mos(mos)
    devices = []
    row_groups = []
    cascodes = []
    port_list = []
    for nets, output_units, reference_units in groups:
        if output_units <= 0 or reference_units <= 0:
            raise SizeError("both sides of a mirror ratio must be positive")
        gate = nets["in"]
        reference_drain = nets["in"]
        output_drain = nets["out"]
        if "reference_cascode" in nets:
            reference_drain = nets.get("reference_inner", f"x{nets['reference'].lower()}")
            devices.append(device(nets["reference_cascode"], cascode_w, cascode_l, 2, nets["in"], "vcas", reference_drain))
            cascodes.append(nets["reference_cascode"])
        if "output_cascode" in nets:
            output_drain = nets.get("output_inner", f"x{nets['output'].lower()}")
            devices.append(device(nets["output_cascode"], cascode_w, cascode_l, 2, nets["out"], "vcas", output_drain))
            cascodes.append(nets["output_cascode"])
        devices.append(device(nets["output"], output_units * w, l, 2 * output_units, output_drain, gate, rail))
        devices.append(device(nets["reference"], reference_units * w, l, 2 * reference_units, reference_drain, gate, rail))
        row_groups.append((nets["output"], nets["reference"], output_units, reference_units))
        port_list += [nets["in"], nets["out"]]
    if cascodes:
        port_list.append("vcas")
    port_list.append(rail)
    row = order.mirrors(row_groups, interdigitate, cascodes)
    return _sizes(cell, mos, devices, row, dummy_count, ports or port_list)
