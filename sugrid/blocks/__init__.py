"""Block assemblies: cells built from instances of the library's cells, joined by nets of the block."""

import copy

from .. import prims

TERMINALS = ("d", "g", "s", "b", "c", "e", "top", "bottom", "plus", "minus", "bulk")
NET_KEYS = ("ring", "bulk", "substrate")
KINDS = ("mos_row", "servo", "hbt_array", "res_serpentine", "mim_row", "pseudores", "block")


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
            if "nets" in instance:
                instance["nets"] = {net(port): net(target) for port, target in instance["nets"].items()}
            if "open" in instance:
                instance["open"] = [net(port) for port in instance["open"]]
        for key in ("trunks", "quiet"):
            if key in renamed:
                renamed[key] = list(dict.fromkeys(net(name) for name in renamed[key]))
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


def block(cell, ports, instances, rows, ring="vss", design=None, trunks=None, quiet=None, pitch=None,
          compact=False):
    """The sizes description of a block: instances is a list of (name, sizes), or of (name, sizes,
    wiring) where wiring may hold "nets", the block net of each port that does not take its own
    name, and "open", ports left unconnected; rows are the instance names in rows of the floor
    plan, top row first, each left to right; trunks, if given, orders the joined nets' trunks from
    the first row down, and the drops of quiet nets keep apart from those of other nets; pitch sets
    the trunk pitch in nm, and a compact block, one that no block above will join, runs each trunk
    only between its drops, each drop moved along its label's metal toward the net's other labels."""
    entries = []
    for name, sizes, *wiring in instances:
        entries.append({"name": name, "sizes": sizes, **copy.deepcopy(wiring[0] if wiring else {})})
    sizes = {
        "cell": cell,
        "kind": "block",
        "kit": prims.KIT,
        "unit": "um",
        "ports": list(ports),
        "ring": ring,
        "instances": entries,
        "rows": [list(row) for row in rows],
        "design": dict(design or {}),
    }
    if trunks is not None:
        sizes["trunks"] = list(trunks)
    if quiet is not None:
        sizes["quiet"] = list(quiet)
    if pitch is not None:
        sizes["pitch"] = int(pitch)
    if compact:
        sizes["compact"] = True
    check(sizes)
    sizes["joined"] = joined(sizes)
    return sizes


def connections(instance):
    """The block net of each port of an instance, None for a port left open."""
    nets = instance.get("nets", {})
    opened = set(instance.get("open", []))
    return {port: None if port in opened else nets.get(port, port) for port in instance["sizes"]["ports"]}


def joined(sizes):
    """Nets that the block joins, in the order of their trunks: its ports and every net that more
    than one port of its instances reaches.

    Nets that an instance does not bring out as ports are its own, whatever their names.
    """
    seen = {}
    for instance in sizes["instances"]:
        for net in connections(instance).values():
            if net is not None:
                seen[net] = seen.get(net, 0) + 1
    found = sorted({net for net, count in seen.items() if count > 1} | set(sizes["ports"]))
    order = sizes.get("trunks")
    if order is None:
        return found
    return list(order) + [net for net in found if net not in order]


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
        extra = set(instance) - {"name", "sizes", "nets", "open"}
        if extra:
            raise prims.SizeError(f"{cell}: instance {instance['name']} has unknown keys {sorted(extra)}")
        inner_ports = instance["sizes"].get("ports", [])
        nets = instance.get("nets", {})
        opened = instance.get("open", [])
        if not isinstance(nets, dict) or not all(isinstance(value, str) for value in nets.values()):
            raise prims.SizeError(f"{cell}: instance {instance['name']}: \"nets\" maps ports to net names")
        if not isinstance(opened, list) or not all(isinstance(port, str) for port in opened):
            raise prims.SizeError(f"{cell}: instance {instance['name']}: \"open\" is a list of ports, got {opened!r}")
        stray = [port for port in [*nets, *opened] if port not in inner_ports]
        if stray:
            raise prims.SizeError(f"{cell}: instance {instance['name']} has no ports {stray}")
        both = sorted(set(nets) & set(opened))
        if both:
            raise prims.SizeError(f"{cell}: instance {instance['name']}: ports {both} are both wired and open")
        kind = instance["sizes"].get("kind")
        if kind not in KINDS:
            raise prims.SizeError(f"{cell}: instance {instance['name']} is of kind {kind!r}; blocks take {', '.join(KINDS)}")
        names.append(instance["name"])
    if len(set(names)) != len(names):
        raise prims.SizeError(f"{cell}: instance names repeat in {names}")
    placed = [name for row in sizes["rows"] for name in row]
    if sorted(placed) != sorted(names):
        raise prims.SizeError(f"{cell}: \"rows\" must place every instance once, got {sizes['rows']!r}")
    brought = {net for instance in instances for net in connections(instance).values()}
    unused = [port for port in sizes["ports"] if port not in brought]
    if unused:
        raise prims.SizeError(f"{cell}: ports {unused} are brought out by no instance")
    if sizes["ring"] not in sizes["ports"]:
        raise prims.SizeError(f"{cell}: the ring net {sizes['ring']!r} must be a port")
    order = sizes.get("trunks")
    if order is not None:
        if not isinstance(order, list) or len(set(order)) != len(order):
            raise prims.SizeError(f"{cell}: \"trunks\" must list nets once each, got {order!r}")
        named = set(joined({**sizes, "trunks": None}))
        stray = [net for net in order if net not in named]
        if stray:
            raise prims.SizeError(f"{cell}: \"trunks\" names {stray}, which the block does not join")
    # the netlist names the net of an open port after its instance and the port
    taken = {net for instance in instances for net in connections(instance).values()}
    clashes = [f"{instance['name']}_{port}" for instance in instances for port in instance.get("open", [])
               if f"{instance['name']}_{port}" in taken]
    if clashes:
        raise prims.SizeError(f"{cell}: the nets of open ports {clashes} would join block nets of those names")
    quiet = sizes.get("quiet", [])
    if not isinstance(quiet, list) or not set(quiet) <= set(joined({**sizes, "trunks": None})):
        raise prims.SizeError(f"{cell}: \"quiet\" must list nets that the block joins, got {quiet!r}")
    for instance in instances:
        alone = [port for port, net in connections(instance).items()
                 if net is not None and net not in joined(sizes)]
        if alone:
            raise prims.SizeError(f"{cell}: instance {instance['name']} brings out {', '.join(alone)}, "
                                  "which no other instance or port takes")
    return sizes
