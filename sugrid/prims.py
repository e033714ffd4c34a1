"""Primitive descriptions: the devices, nets and finger order that the netlist and layout generators read."""

import re
import string

from . import grid, order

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


def finger_rule(finger, l):
    """The kit's sizing rule that one finger of width finger and length l in um breaks, or None."""
    if not finger > 0:
        return f"the width must be positive, got {finger} um"
    if not l > 0:
        return f"the length must be positive, got {l} um"
    low, high = LENGTH_RANGE
    if not low <= l <= high:
        return f"L = {l:g} um is outside the kit model's range of {low:g} um to {high:g} um"
    if finger < MIN_FINGER_WIDTH:
        return f"a finger of {finger:g} um is narrower than {MIN_FINGER_WIDTH:g} um"
    if not _on_grid(finger) or not _on_grid(l):
        return f"finger width {finger:g} um and length {l:g} um must be multiples of {GRID:g} um"
    return None


def device(name, w, l, fingers, drain, gate, source):
    """One MOS of total width w and length l in um, drawn as fingers of w / fingers."""
    if not isinstance(fingers, int) or fingers <= 0:
        raise SizeError(f"{name}: the finger count must be a positive integer, got {fingers!r}")
    rule = finger_rule(w / fingers, l)
    if rule:
        raise SizeError(f"{name}: {rule}")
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


def check_ports(cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SizeError(f"{cell}: ports {missing} are on no device")


def _mos(mos):
    if mos not in BULK:
        raise SizeError(f"unknown device type {mos!r}: use nmos or pmos")
    return BULK[mos]


def _sizes(cell, mos, devices, row, dummy_count, ports):
    bulk = _mos(mos)
    nets = {entry[terminal] for entry in devices for terminal in "dgs"} | {bulk}
    check_ports(cell, ports, nets)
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


def mirror_array(cell, mos, w, l, groups, interdigitate, dummy_count, cascode_w, cascode_l, ports=None, rail=None,
                 fingers=2, cascode_fingers=2):
    """Mirrors that share one row; each group is (nets, output units, reference units).

    nets names the devices (output, reference, and optionally reference_cascode and
    output_cascode) and the nets in (reference input), out (output) and, where the
    names differ from the defaults, the inner nets. Each unit is drawn in fingers
    fingers and each cascode in cascode_fingers, both even.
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
            devices.append(device(nets["reference_cascode"], cascode_w, cascode_l, cascode_fingers, nets["in"], "vcas",
                                  reference_drain))
            cascodes.append(nets["reference_cascode"])
        if "output_cascode" in nets:
            output_drain = nets.get("output_inner", f"x{nets['output'].lower()}")
            devices.append(device(nets["output_cascode"], cascode_w, cascode_l, cascode_fingers, nets["out"], "vcas",
                                  output_drain))
            cascodes.append(nets["output_cascode"])
        devices.append(device(nets["output"], output_units * w, l, fingers * output_units, output_drain, gate, rail))
        devices.append(device(nets["reference"], reference_units * w, l, fingers * reference_units, reference_drain, gate,
                              rail))
        row_groups.append((nets["output"], nets["reference"], output_units, reference_units))
        port_list += [nets["in"], nets["out"]]
    if cascodes:
        port_list.append("vcas")
    port_list.append(rail)
    try:
        row = order.mirrors(row_groups, interdigitate, cascodes, fingers, cascode_fingers)
    except order.OrderError as error:
        raise SizeError(str(error)) from None
    return _sizes(cell, mos, devices, row, dummy_count, ports or port_list)


HBT = "npn13G2"
HBT_MAX_UNITS = 64


def parse_hbt_ratio(text):
    match = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", str(text))
    if not match:
        raise SizeError(f"an HBT ratio is written UNIT:ARRAY in whole numbers, such as 1:8, got {text!r}")
    unit, array = int(match.group(1)), int(match.group(2))
    if unit <= 0 or array <= 0:
        raise SizeError(f"both sides of an HBT ratio must be positive, got {text!r}")
    if unit + array > HBT_MAX_UNITS:
        raise SizeError(f"{text!r} asks for {unit + array} npn13G2 units; an HBT array holds at most {HBT_MAX_UNITS}")
    return unit, array


def hbt_array(cell, ratio, centroid, ports=("unit", "array", "vss")):
    """Diode-connected npn13G2 units (collector on base, emitter on vss) in the ratio UNIT:ARRAY.

    With centroid, the unit side QU and the array side QA share the centre of the grid.
    """
    unit, array = parse_hbt_ratio(ratio)
    try:
        if centroid:
            rows = grid.common_centroid("QU", unit, "QA", array)
        else:
            rows = grid.plain("QU", unit, "QA", array)
    except grid.GridError as error:
        raise SizeError(f"HBT ratio {ratio} has no common-centroid grid: {error}") from None
    devices = [
        {"name": "QU", "units": unit, "c": "unit", "b": "unit", "e": "vss"},
        {"name": "QA", "units": array, "c": "array", "b": "array", "e": "vss"},
    ]
    nets = {entry[terminal] for entry in devices for terminal in "cbe"}
    check_ports(cell, ports, nets)
    return {
        "cell": cell,
        "kind": "hbt_array",
        "kit": KIT,
        "unit": "um",
        "device": HBT,
        "substrate": "vss",
        "ports": list(ports),
        "devices": devices,
        "order": rows,
        "centroid": [["QU", "QA"]] if centroid else [],
        "ring": "vss",
    }


MAX_SEGMENTS = 10


def segment_lengths(l):
    """Lengths of the series segments of one device of length l, none over the model's limit."""
    low, high = LENGTH_RANGE
    if not l > 0:
        raise SizeError(f"the length must be positive, got {l} um")
    count = -(-round(l / GRID) // round(high / GRID))
    if count > MAX_SEGMENTS:
        raise SizeError(
            f"L = {l:g} um would take {count} segments of at most {high:g} um; a device may have {MAX_SEGMENTS} at most"
        )
    units = round(l / GRID)
    if abs(units * GRID - l) > 1e-6:
        raise SizeError(f"length {l:g} um must be a multiple of {GRID:g} um")
    base, extra = divmod(units, count)
    return [round((base + (1 if index < extra else 0)) * GRID, 4) for index in range(count)]


# the layout check slows steeply with the chain: the 5u/20u prim took 73 s at 100 stages, and at 1000
# its check had not ended after 20 minutes
MAX_STAGES = 64


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _where(name, label, w, l):
    return f"{name} ({label} device, W {w:g} um, L {l:g} um)"


def chain_device_check(name, label, size):
    """Refuses a chain device of size (w, l) in um that the kit or the layout cannot place, naming it.

    The device is checked as the series segments that the chain will draw of it.
    """
    if not isinstance(size, (tuple, list)) or len(size) != 2 or not all(_number(value) for value in size):
        raise SizeError(f"{name} ({label} device): the size must be a pair of numbers W, L in um, got {size!r}")
    w, l = size
    try:
        lengths = segment_lengths(l)
    except SizeError as error:
        raise SizeError(f"{_where(name, label, w, l)}: {error}") from None
    for length in dict.fromkeys(lengths):
        rule = finger_rule(w, length)
        if rule:
            raise SizeError(f"{_where(name, label, w, l)}: {rule}")


def check_chain_entries(sizes):
    """Refuses a pseudo-resistor sizes description that holds a segment the kit or the layout cannot place.

    The layout reads the sizes file, which may have been edited by hand, so each segment is checked
    again, named after its device.
    """
    for entry in sizes.get("devices", []):
        name = entry.get("device", entry.get("name"))
        segment = "" if entry.get("name") == name else f", segment {entry.get('name')}"
        w, l = entry.get("w"), entry.get("l")
        if not _number(w) or not _number(l):
            raise SizeError(f"{name}{segment}: W and L must be numbers in um, got {w!r} / {l!r}")
        rule = finger_rule(w, l)
        if rule:
            raise SizeError(f"{name} (W {w:g} um, L {l:g} um{segment}): {rule}")


def parse_size(text):
    """A W/L pair such as 5u/20u, in um."""
    parts = str(text).split("/")
    if len(parts) != 2:
        raise SizeError(f"a size is written W/L, such as 5u/20u, got {text!r}")
    values = []
    for part in parts:
        match = re.fullmatch(r"\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([unm]?)\s*", part)
        if not match:
            raise SizeError(f"a size is written W/L, such as 5u/20u, got {text!r}")
        values.append(float(match.group(1)) * {"u": 1.0, "n": 1e-3, "m": 1e3}[match.group(2) or "u"])
    if not all(value > 0 for value in values):
        raise SizeError(f"width and length must be positive, got {text!r}")
    return tuple(values)


def chain(prefix, start, end, sizes, well):
    """Diode-connected PMOS in series from start to end, all in one NWell on the net well.

    sizes gives (w, l) of each device from start to end. A device longer than the
    model's limit is split into series segments that share its gate and bulk.
    """
    entries = []
    names = []
    source = start
    for index, (w, l) in enumerate(sizes):
        device_name = f"{prefix}{index}"
        drain = end if index == len(sizes) - 1 else f"{prefix.lower()}{index + 1}"
        lengths = segment_lengths(l)
        node = source
        for number, length in enumerate(lengths):
            last = number == len(lengths) - 1
            name = device_name if len(lengths) == 1 else f"{device_name}s{number + 1}"
            segment_drain = drain if last else f"{device_name.lower()}s{number + 1}"
            entry = device(name, w, length, 1, segment_drain, drain, node)
            entry["b"] = well
            entry["device"] = device_name
            entries.append(entry)
            node = segment_drain
        names.append(device_name)
        source = drain
    return entries, names


def pseudores(cell, big, end, stages, resistors=(("R", "a", "b"),), ring="vss", ports=None, well=None):
    """Pseudo-resistors, each two anti-parallel chains of an end device, stages big devices and an end device.

    big and end are (w, l) in um; resistors gives (name, a, b) for each resistor. The chains lie in
    NWells on the net well, or on b where well is None, so that no well junction loads a or an inner
    node of a chain; either must be a low-impedance net.
    """
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < 1:
        raise SizeError(f"a chain needs at least one big device, got stages = {stages!r}")
    if not resistors:
        raise SizeError("a pseudo-resistor cell needs at least one resistor (name, a, b)")
    big_name, end_name = f"M{resistors[0][0]}A1", f"M{resistors[0][0]}A0"
    for name, label, size in ((big_name, "big", big), (end_name, "end", end)):
        chain_device_check(name, label, size)
    if stages > MAX_STAGES:
        raise SizeError(
            f"{_where(big_name, 'big', *big)}: {stages} stages put {stages} big devices in each chain, "
            f"and a chain holds at most {MAX_STAGES}"
        )
    sizes = [end] + [big] * stages + [end]

    devices = []
    chains = []
    rows = []
    for name, a, b in resistors:
        for letter, start, finish, mirrored in (("A", a, b, False), ("B", b, a, True)):
            entries, names = chain(f"M{name}{letter}", start, finish, sizes, well or b)
            devices += entries
            chains.append({"name": f"{name}{letter}", "start": start, "end": finish, "well": well or b,
                           "mirrored": mirrored, "devices": names})
            row = [entry["name"] for entry in entries]
            rows.append(row[::-1] if mirrored else row)

    if ports is None:
        ports = [net for _, a, b in resistors for net in (a, b)] + [ring]
    nets = {entry[terminal] for entry in devices for terminal in "dgsb"} | {ring}
    check_ports(cell, ports, nets)
    return {
        "cell": cell,
        "kind": "pseudores",
        "kit": KIT,
        "unit": "um",
        "mos": "pmos",
        "ports": list(ports),
        "big": {"w": big[0], "l": big[1]},
        "end": {"w": end[0], "l": end[1]},
        "stages": stages,
        "devices": devices,
        "dummies": {"left": [], "right": []},
        "chains": chains,
        "order": rows,
        "centroid": [],
        "ring": ring,
    }
