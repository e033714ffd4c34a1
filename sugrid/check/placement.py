import itertools
import math

CENTROID_TOLERANCE = 0.01
SIZE_TOLERANCE = 0.001
ROLES = {"mos": ("d", "g", "s"), "hbt": ("c", "b", "e"), "mim": ("top", "bottom")}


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
        nets = {entry.get(role) for entry in devices for role in ROLES[family]}
        self.internal = {net for net in nets if net is not None} - set(ports)
        self.bindings = {}

    def fits(self, found, wanted):
        if found is None or wanted is None:
            return False
        if found.label is not None:
            return found.label == wanted
        if found.key in self.bindings:
            return self.bindings[found.key] == wanted
        return wanted in self.internal

    def orientations(self, unit, entry):
        """Each way the unit's nets fit the entry, as a list of (net, name) pairs."""
        if self.family == "mos":
            left, right = unit.nets["sd"]
            if not self.fits(unit.nets["g"], entry.get("g")):
                return []
            ways = []
            for first, second in ((entry.get("d"), entry.get("s")), (entry.get("s"), entry.get("d"))):
                if self.fits(left, first) and self.fits(right, second):
                    ways.append([(unit.nets["g"], entry["g"]), (left, first), (right, second)])
            return ways
        pairs = [(unit.nets[role], entry.get(role)) for role in ROLES[self.family]]
        return [pairs] if all(self.fits(found, wanted) for found, wanted in pairs) else []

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
        """Sets unit.device where exactly one device fits; returns a problem line for every other unit."""
        changed = True
        while changed:
            changed = False
            for unit in units:
                candidates = {entry["name"]: self.orientations(unit, entry) for entry in self.devices}
                candidates = {name: ways for name, ways in candidates.items() if ways}
                unit.device = next(iter(candidates)) if len(candidates) == 1 else None
                if len(candidates) == 1:
                    changed |= self.bind(next(iter(candidates.values())))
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


def describe(unit, family):
    if family == "mos":
        left, right = unit.nets["sd"]
        return f"gate {unit.nets['g']}, sides {left} / {right}"
    return ", ".join(f"{role} {unit.nets[role]}" for role in ROLES[family])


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
