import itertools
import math

CENTROID_TOLERANCE = 0.01
SIZE_TOLERANCE = 0.001
# terminals of each device family: fixed roles, and a pair of ends that may be drawn either way round
FIXED = {"mos": ("g",), "hbt": ("c", "b", "e"), "mim": ("top", "bottom"), "res": ()}
ENDS = {"mos": ("d", "s"), "hbt": (), "mim": (), "res": ("plus", "minus")}


def roles(family):
    return FIXED[family] + ENDS[family]


def unit_nets(unit):
    """Every net of a unit, its ends included."""
    return [net for role, net in unit.nets.items() if role != "ends"] + list(unit.nets.get("ends", ()))


def rows(units):
    """Units grouped into rows by overlapping vertical extent, top row first, each left to right."""
    found = []
    for unit in sorted(units, key=lambda unit: -unit.box.top):
        for row in found:
            if unit.box.bottom < row["top"] and unit.box.top > row["bottom"]:
                row["units"].append(unit)
                row["bottom"] = min(row["bottom"], unit.box.bottom)
                break
        else:
            found.append({"units": [unit], "top": unit.box.top, "bottom": unit.box.bottom})
    return [sorted(row["units"], key=lambda unit: unit.box.center().x) for row in found]


class Matcher:
    """Names each unit after the one device of the sizes file whose terminals its nets fit.

    Labelled nets must carry the device's net name. An unlabelled net stands for an internal
    net of the sizes file, and it is bound to one name, consistently over all units.
    """

    def __init__(self, family, devices, ports):
        self.family = family
        self.devices = devices
        nets = {entry.get(role) for entry in devices for role in roles(family)}
        self.internal = {net for net in nets if net is not None} - set(ports)
        self.bindings = {}
        self.by_name = {entry["name"]: entry for entry in devices}

    def fits(self, found, wanted):
        if found is None or wanted is None:
            return False
        if found.label is not None:
            return found.label == wanted
        if found.key in self.bindings:
            return self.bindings[found.key] == wanted
        return wanted in self.internal

    def sized(self, unit, entry):
        """False only where both the unit and the entry give a size and the two differ, so that devices
        on the same nets are told apart by their size."""
        wanted = expected_size(entry, self.family)
        size = getattr(unit, "size", None)
        if wanted is None or not size or "w" not in size or "l" not in size:
            return True
        return size_error(unit, wanted) <= SIZE_TOLERANCE

    def orientations(self, unit, entry):
        """Each way the unit's nets fit the entry, as a list of (net, name) pairs."""
        fixed = [(unit.nets[role], entry.get(role)) for role in FIXED[self.family]]
        if not all(self.fits(found, wanted) for found, wanted in fixed):
            return []
        if not ENDS[self.family]:
            return [fixed]
        first, second = unit.nets["ends"]
        ways = []
        for one, other in (ENDS[self.family], ENDS[self.family][::-1]):
            if self.fits(first, entry.get(one)) and self.fits(second, entry.get(other)):
                ways.append(fixed + [(first, entry[one]), (second, entry[other])])
        return ways

    def bind(self, ways):
        """Binds the unlabelled nets that every remaining way agrees on; True if anything new was bound."""
        changed = False
        common = set.intersection(*(set(way) for way in ways))
        for found, name in common:
            if found.label is None and found.key not in self.bindings:
                self.bindings[found.key] = name
                changed = True
        return changed

    def match(self, units):
        """Sets unit.device where exactly one device fits; returns a problem line for every other unit.

        A device takes no more units than its finger or unit count (one where the sizes file gives
        neither), so a chain of like devices on unlabelled nets is resolved from its labelled end inwards.
        """
        capacity = {entry["name"]: asked_units(entry) for entry in self.devices}
        taken = {name: 0 for name in capacity}
        for unit in units:
            unit.device = None
        # at most one pass for each unit and internal net
        for _ in range(len(units) + len(self.internal) + 1):
            changed = False
            for unit in units:
                if unit.device is not None:
                    taken[unit.device] -= 1
                candidates = {}
                for entry in self.devices:
                    full = taken[entry["name"]] >= capacity[entry["name"]]
                    ways = [] if full else self.orientations(unit, entry)
                    if ways:
                        candidates[entry["name"]] = ways
                # where the nets leave a choice, the size decides; a unit of no fitting size keeps
                # its candidates, so that the size step reports it
                sized = {name: ways for name, ways in candidates.items()
                         if self.sized(unit, self.by_name[name])}
                if sized:
                    candidates = sized
                device = next(iter(candidates)) if len(candidates) == 1 else None
                if device != unit.device:
                    unit.device = device
                    changed = True
                if device is not None:
                    taken[device] += 1
                    changed |= self.bind(candidates[device])
            if not changed:
                break
        problems = []
        for unit in units:
            if unit.device is None:
                candidates = [entry["name"] for entry in self.devices if self.orientations(unit, entry)]
                problems.append((unit, candidates))
        names = {}
        for key, name in self.bindings.items():
            names.setdefault(name, []).append(key)
        splits = {name: keys for name, keys in names.items() if len(keys) > 1}
        return problems, splits


def asked_units(entry):
    """Units the sizes file asks of a device: its fingers or units, one where it gives neither."""
    return entry.get("fingers", entry.get("units", 1))


def unit_counts(devices, units, problems):
    """(device, drawn, asked) for every device drawn with another number of units than the sizes file asks.

    An unmapped unit that fits one device alone counts for it, so a unit over the device's count is
    counted too. A device that an unmapped unit fits among others has no count to compare, and the
    map fails on that unit already.
    """
    drawn = {entry["name"]: 0 for entry in devices}
    undecided = set()
    for unit in units:
        if unit.device in drawn:
            drawn[unit.device] += 1
    for _, candidates in problems:
        if len(candidates) == 1:
            drawn[candidates[0]] += 1
        else:
            undecided.update(candidates)
    return [(entry["name"], drawn[entry["name"]], asked_units(entry)) for entry in devices
            if entry["name"] not in undecided and drawn[entry["name"]] != asked_units(entry)]


def describe(unit, family):
    terms = [f"{role} {unit.nets[role]}" for role in FIXED[family]]
    if ENDS[family]:
        first, second = unit.nets["ends"]
        terms.append(f"ends {first} / {second}")
    return ", ".join(terms)


def expected_size(entry, family):
    """(W, L) of one unit of the entry in um, or None where the sizes file gives none."""
    if family == "mos" and {"w", "l", "fingers"} <= entry.keys():
        return entry["w"] / entry["fingers"], entry["l"]
    if family in ("mim", "res") and {"w", "l"} <= entry.keys():
        return entry["w"], entry["l"]
    return None


def size_error(unit, wanted):
    return max(abs(unit.size["w"] - wanted[0]), abs(unit.size["l"] - wanted[1]))


def centroid(units, dbu):
    area = sum(unit.area for unit in units)
    x = sum(unit.centre(dbu)[0] * unit.area for unit in units) / area
    y = sum(unit.centre(dbu)[1] * unit.area for unit in units) / area
    return x, y


def spread(points):
    """Largest distance between any two of the points."""
    return max((math.dist(first, second) for first, second in itertools.combinations(points, 2)), default=0.0)


def sequence_detail(drawn, asked):
    for index, (first, second) in enumerate(itertools.zip_longest(drawn, asked)):
        if first != second:
            low = max(index - 3, 0)
            return (f"position {index + 1}: drawn {first or 'nothing'}, asked {second or 'nothing'}; "
                    f"drawn {' '.join(map(str, drawn[low:index + 4]))} ..., "
                    f"asked {' '.join(map(str, asked[low:index + 4]))} ... from position {low + 1}")
    return ""
