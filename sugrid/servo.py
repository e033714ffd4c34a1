"""Sizes description of a cell of single-finger MOS of both types, each with its own bulk net."""

from . import prims

TERMINALS = ("d", "g", "s", "b")


def device(name, mos, w, l, fingers, drain, gate, source, bulk):
    """One kit MOS of type mos with its bulk on the net bulk."""
    entry = prims.device(name, w, l, fingers, drain, gate, source)
    entry["b"] = bulk
    entry["mos"] = mos
    return entry


def cell(name, devices, order, ports, ring="vss", pairs=(), quiet=()):
    """A servo cell: devices is a list of (name, mos, w, l, fingers, d, g, s, b), placed in one row
    in order; pairs names the matched pairs that the layout keeps side by side, and quiet the nets
    whose tracks the layout keeps apart from the others."""
    entries = [device(*row) for row in devices]
    sizes = {
        "cell": name,
        "kind": "servo",
        "kit": prims.KIT,
        "unit": "um",
        "ports": list(ports),
        "devices": entries,
        "pairs": [list(pair) for pair in pairs],
        "quiet": list(quiet),
        "order": list(order),
        "centroid": [],
        "ring": ring,
    }
    return check(sizes)


def _text(value):
    return isinstance(value, str) and value != ""


def check(sizes):
    """The sizes description itself, or SizeError naming what is wrong in it."""
    if not isinstance(sizes, dict):
        raise prims.SizeError("a servo sizes description is one JSON object")
    missing = [key for key in ("cell", "kind", "kit", "ports", "devices", "order", "ring") if key not in sizes]
    if missing:
        raise prims.SizeError(f"servo sizes: keys {', '.join(missing)} are missing")
    cell_name = sizes["cell"]
    if sizes["kind"] != "servo":
        raise prims.SizeError(f"{cell_name}: kind {sizes['kind']!r} is not servo")
    prims.check_kit(sizes["kit"])
    devices = sizes["devices"]
    if not isinstance(devices, list) or not devices:
        raise prims.SizeError(f"{cell_name}: \"devices\" must be a list of devices")

    # each device
    names = []
    for index, entry in enumerate(devices):
        if not isinstance(entry, dict):
            raise prims.SizeError(f"{cell_name}: device {index + 1} is not an object")
        label = entry.get("name", f"device {index + 1}")
        absent = [key for key in ("name", "mos", "w", "l", "fingers", *TERMINALS) if key not in entry]
        if absent:
            raise prims.SizeError(f"{cell_name}: {label} has no {', '.join(absent)}")
        bad = [key for key in ("name", *TERMINALS) if not _text(entry[key])]
        if bad:
            raise prims.SizeError(f"{cell_name}: {label} needs a name for {', '.join(bad)}")
        numbers = [key for key in ("w", "l")
                   if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float))]
        if numbers:
            raise prims.SizeError(f"{cell_name}: {label} gives {', '.join(numbers)} as no number")
        if entry["mos"] not in prims.BULK:
            raise prims.SizeError(f"{cell_name}: {label} has unknown device type {entry['mos']!r}; use nmos or pmos")
        prims.device(label, entry["w"], entry["l"], entry["fingers"], entry["d"], entry["g"], entry["s"])
        names.append(label)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise prims.SizeError(f"{cell_name}: devices {', '.join(repeated)} are named twice")

    # order, pairs, ports
    order = sizes["order"]
    if not isinstance(order, list) or sorted(map(str, order)) != sorted(names):
        raise prims.SizeError(f"{cell_name}: \"order\" must name every device once, got {order!r}")
    for pair in sizes.get("pairs", []):
        if not isinstance(pair, list) or len(pair) != 2 or any(name not in names for name in pair):
            raise prims.SizeError(f"{cell_name}: a matched pair names two devices, got {pair!r}")
        if abs(order.index(pair[0]) - order.index(pair[1])) != 1:
            raise prims.SizeError(f"{cell_name}: matched pair {pair[0]}, {pair[1]} is not side by side in the order")
    quiet = sizes.get("quiet", [])
    if not isinstance(quiet, list) or not all(_text(net) for net in quiet):
        raise prims.SizeError(f"{cell_name}: \"quiet\" must be a list of net names")
    ports = sizes["ports"]
    if not isinstance(ports, list) or not all(_text(port) for port in ports):
        raise prims.SizeError(f"{cell_name}: \"ports\" must be a list of net names")
    nets = {entry[terminal] for entry in devices for terminal in TERMINALS}
    strangers = [net for net in quiet if net not in nets]
    if strangers:
        raise prims.SizeError(f"{cell_name}: quiet nets {strangers} are on no device")
    unused = [port for port in ports if port not in nets]
    if unused:
        raise prims.SizeError(f"{cell_name}: ports {unused} are on no device")
    if sizes["ring"] not in ports:
        raise prims.SizeError(f"{cell_name}: the ring net {sizes['ring']!r} must be a port")
    return sizes
