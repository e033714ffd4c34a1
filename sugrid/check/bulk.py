import klayout.db as db


def box_text(polygon, dbu):
    box = polygon.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def _named(net, name, bindings):
    if net.label is not None:
        return net.label == name
    return bindings.get(net.key) == name


def _describe(net, bindings):
    if net.label is not None:
        return net.label
    if net.key in bindings:
        return f"{bindings[net.key]} (unlabelled)"
    return f"unlabelled net {net.key}, on no mapped terminal"


def _asked(entry, sizes):
    return entry.get("b", sizes.get("bulk"))


class Bodies:
    """The substrate and the NWells of a cell, each with the net of its taps."""

    def __init__(self, extraction):
        self.dbu = extraction.dbu
        self.wells = extraction.wells()
        self.substrate = extraction.substrate()

    def of(self, units):
        """(bodies as (name, net), problems) of the units: the substrate for NMOS, each NWell for PMOS."""
        bodies, problems = [], []
        if any(unit.kind == "nmos" for unit in units):
            names = ", ".join(sorted(str(net) for net in self.substrate))
            if not self.substrate:
                problems.append("the substrate has no ptap, so its net is unknown")
            elif len(self.substrate) > 1 or None in self.substrate:
                problems.append(f"the ptaps are on nets {names}, which the substrate joins")
            else:
                bodies.append(("the substrate", next(iter(self.substrate))))

        boxes = db.Region([unit.box for unit in units if unit.kind == "pmos"])
        for polygon, well, nets in self.wells:
            if well.interacting(boxes).is_empty():
                continue
            where = f"NWell {box_text(polygon, self.dbu)}"
            if not nets:
                problems.append(f"{where} carries no ntap, so its net is unknown")
            elif len(nets) > 1 or None in nets:
                problems.append(f"{where} carries ntaps on nets {', '.join(sorted(map(str, nets)))}")
            else:
                bodies.append((where, next(iter(nets))))
        return bodies, problems


def check(extraction, sizes, units, bindings, result):
    """One result for each device and one for the dummies: the net of the body under its units against its bulk;
    and for a pseudo-resistor one for each chain."""
    bodies = Bodies(extraction)
    owners = {}
    for unit in units:
        if unit.device is not None:
            owners.setdefault(unit.device, []).append(unit)
    if sizes.get("kind") == "pseudores":
        chains(bodies, sizes, owners, result)

    for entry in sizes["devices"]:
        device(entry["name"], owners.get(entry["name"], []), _asked(entry, sizes), bodies, bindings, result)

    # dummies, whose bulk is the cell's bulk net
    if "dummy" in owners:
        dummies = sizes.get("dummies") or {}
        entries = dummies.get("left", []) + dummies.get("right", [])
        asked = {_asked(entry, sizes) for entry in entries} if entries else {sizes.get("bulk")}
        if len(asked) != 1:
            result("bulk", "dummies", False,
                   f"the dummies ask more than one bulk net ({', '.join(sorted(map(str, asked)))})")
        else:
            device("dummies", owners["dummy"], asked.pop(), bodies, bindings, result)


def device(name, owned, asked, bodies, bindings, result):
    if not isinstance(asked, str) or not asked:
        result("bulk", name, False, f"the sizes file gives no bulk net for {name} (no \"b\" and no \"bulk\")")
        return
    if not owned:
        result("bulk", name, False, f"no units of {name} are mapped, so its bulk is not read")
        return

    found, problems = bodies.of(owned)
    nets = {net for _, net in found}
    if len(nets) > 1:
        problems.append("the bodies of its units are on different nets: "
                        + ", ".join(f"{where} on {_describe(net, bindings)}" for where, net in found))
    if problems:
        result("bulk", name, False, "; ".join(problems))
        return

    net = nets.pop()
    count = f"{len(owned)} unit" + ("s" if len(owned) > 1 else "")
    wells = [where for where, _ in found if where.startswith("NWell")]
    places = " and ".join(([f"{len(wells)} NWell" + ("s" if len(wells) > 1 else "")] if wells else [])
                          + (["the substrate"] if len(found) > len(wells) else []))
    if _named(net, asked, bindings):
        result("bulk", name, True, f"{count} in {places} on {asked}, as asked")
    else:
        result("bulk", name, False,
               f"{count} in {places} on {_describe(net, bindings)}, but the sizes file asks {asked}")


def chains(bodies, sizes, owners, result):
    """One result for each chain of a pseudo-resistor: all its devices in one NWell, on the chain's well net."""
    segments = {}
    for entry in sizes["devices"]:
        segments.setdefault(entry.get("device", entry["name"]), []).append(entry["name"])

    for chain in sizes["chains"]:
        name = chain.get("name", "?")
        asked = chain.get("well")
        if not isinstance(asked, str) or not asked:
            result("bulk", f"chain {name}", False, f"the sizes file gives no well net for chain {name}")
            continue
        owned = [unit for device in chain.get("devices", []) for segment in segments.get(device, [])
                 for unit in owners.get(segment, [])]
        if not owned:
            result("bulk", f"chain {name}", False, f"no units of chain {name} are mapped, so its well is not read")
            continue
        found, problems = bodies.of(owned)
        wells = [(where, net) for where, net in found if where.startswith("NWell")]
        if problems:
            result("bulk", f"chain {name}", False, "; ".join(problems))
        elif len(wells) != 1:
            result("bulk", f"chain {name}", False,
                   f"the devices of chain {name} lie in {len(wells)} NWells, where they must share one")
        elif wells[0][1].label != asked:
            result("bulk", f"chain {name}", False,
                   f"the NWell of chain {name} is on {wells[0][1].label or 'an unlabelled net'}, "
                   f"but the sizes file asks {asked}")
        else:
            result("bulk", f"chain {name}", True, f"{len(owned)} units in one NWell on {asked}, as asked")
