"""Block assemblies: cells built from instances of the library's cells, joined by nets of the block."""

import copy

from .. import prims

TERMINALS = ("d", "g", "s", "b", "c", "e", "top", "bottom", "plus", "minus", "bulk")
NET_KEYS = ("ring", "bulk", "substrate")
KINDS = ("mos_row", "servo", "hbt_array", "res_serpentine", "mim_row", "block")


def rename(sizes, cell, nets):
    """A copy of a cell's sizes under a new cell name, with its nets renamed to the block's nets."""
    renamed = copy.deepcopy(sizes)
    renamed["cell"] = cell

    def net(name):
        return nets.get(name, name)

    if renamed["kind"] == "block":
        # the instances take names of their own, so that a renamed copy and the block itself can
        # stand in one layout or one netlist
        for instance in renamed["instances"]:
            instance["sizes"] = rename(instance["sizes"], f"{cell}_{instance['name']}", nets)
        renamed["ports"] = list(dict.fromkeys(net(port) for port in renamed["ports"]))
        renamed["ring"] = net(renamed["ring"])
        renamed["joined"] = joined(renamed)
        return renamed

    dummies = renamed.get("dummies") or {}
    for entry in renamed["devices"] + dummies.get("left", []) + dummies.get("right", []):
        for terminal in TERMINALS:
            if isinstance(entry.get(terminal), str):
                entry[terminal] = net(entry[terminal])
    for key in NET_KEYS:
        if isinstance(renamed.get(key), str):
            renamed[key] = net(renamed[key])
    ports = []
    for port in renamed["ports"]:
        if net(port) not in ports:
            ports.append(net(port))
    renamed["ports"] = ports
    return renamed


def block(cell, ports, instances, rows, ring="vss", design=None):
    """The sizes description of a block: instances is a list of (name, sizes), rows the instance
    names in rows of the floor plan, top row first, each left to right."""
    sizes = {
        "cell": cell,
        "kind": "block",
        "kit": prims.KIT,
        "unit": "um",
        "ports": list(ports),
        "ring": ring,
        "instances": [{"name": name, "sizes": sizes} for name, sizes in instances],
        "rows": [list(row) for row in rows],
        "design": dict(design or {}),
    }
    check(sizes)
    sizes["joined"] = joined(sizes)
    return sizes


def joined(sizes):
    """Nets that the block joins: its ports and every net that more than one instance brings out.

    Nets that an instance does not bring out as ports are its own, whatever their names.
    """
    seen = {}
    for instance in sizes["instances"]:
        for net in instance["sizes"]["ports"]:
            seen[net] = seen.get(net, 0) + 1
    return sorted({net for net, count in seen.items() if count > 1} | set(sizes["ports"]))


def check(sizes):
    """The block description itself, or SizeError naming what is wrong in it."""
    if not isinstance(sizes, dict):
        raise prims.SizeError("a block sizes description is one JSON object")
    missing = [key for key in ("cell", "kind", "kit", "ports", "ring", "instances", "rows") if key not in sizes]
    if missing:
        raise prims.SizeError(f"block sizes: keys {', '.join(missing)} are missing")
    cell = sizes["cell"]
    if sizes["kind"] != "block":
        raise prims.SizeError(f"{cell}: kind {sizes['kind']!r} is not block")
    prims.check_kit(sizes["kit"])
    instances = sizes["instances"]
    if not isinstance(instances, list) or not instances:
        raise prims.SizeError(f"{cell}: \"instances\" must be a list of instances")
    names = []
    for instance in instances:
        if not isinstance(instance, dict) or not {"name", "sizes"} <= instance.keys():
            raise prims.SizeError(f"{cell}: each instance needs a name and its sizes")
        kind = instance["sizes"].get("kind")
        if kind not in KINDS:
            raise prims.SizeError(f"{cell}: instance {instance['name']} is of kind {kind!r}; blocks take {', '.join(KINDS)}")
        names.append(instance["name"])
    if len(set(names)) != len(names):
        raise prims.SizeError(f"{cell}: instance names repeat in {names}")
    placed = [name for row in sizes["rows"] for name in row]
    if sorted(placed) != sorted(names):
        raise prims.SizeError(f"{cell}: \"rows\" must place every instance once, got {sizes['rows']!r}")
    brought = {net for instance in instances for net in instance["sizes"]["ports"]}
    unused = [port for port in sizes["ports"] if port not in brought]
    if unused:
        raise prims.SizeError(f"{cell}: ports {unused} are brought out by no instance")
    if sizes["ring"] not in sizes["ports"]:
        raise prims.SizeError(f"{cell}: the ring net {sizes['ring']!r} must be a port")
    for instance in instances:
        alone = [net for net in instance["sizes"]["ports"] if net not in joined(sizes)]
        if alone:
            raise prims.SizeError(f"{cell}: instance {instance['name']} brings out {', '.join(alone)}, "
                                  "which no other instance or port takes")
    return sizes
