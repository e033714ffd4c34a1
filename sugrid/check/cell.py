import json
import pathlib
from dataclasses import dataclass

import klayout.db as db

from .. import blocks
from . import bulk, extract, placement, ring

KINDS = {"mos_row": "mos", "pseudores": "mos", "hbt_array": "hbt", "mim_row": "mim", "res_serpentine": "res",
         "servo": "mos"}
REQUIRED = ("cell", "kind", "devices", "order", "centroid", "ring")


@dataclass
class Result:
    cell: str
    check: str
    item: str
    passed: bool
    detail: str

    def line(self):
        return f"{'pass' if self.passed else 'FAIL'}  {self.cell}  {self.check}  {self.item}  {self.detail}"


def _names(value):
    return isinstance(value, list) and all(isinstance(name, str) for name in value)


def read_sizes(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise extract.InputError(f"{path}: no such sizes file")
    try:
        sizes = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise extract.InputError(f"{path}: not a JSON sizes file ({error})") from None
    return validate(sizes, path)


def validate(sizes, where):
    """The sizes description of one cell, or InputError naming what is missing or malformed in it."""
    if not isinstance(sizes, dict):
        raise extract.InputError(f"{where}: a sizes file holds one JSON object")
    missing = [key for key in REQUIRED if key not in sizes]
    if missing:
        raise extract.InputError(f"{where}: keys {', '.join(missing)} are missing")
    devices = sizes["devices"]
    if not isinstance(devices, list) or not all(isinstance(entry, dict) and "name" in entry for entry in devices):
        raise extract.InputError(f"{where}: \"devices\" must be a list of named devices")
    order = sizes["order"]
    flat = [name for row in order for name in row] if order and all(_names(row) for row in order) else order
    if not _names(flat):
        raise extract.InputError(f"{where}: \"order\" must be a list of device names, or a list of such rows")
    groups = sizes["centroid"]
    if not isinstance(groups, list) or not all(_names(group) for group in groups):
        raise extract.InputError(f"{where}: \"centroid\" must be a list of groups of device names")
    dummies = sizes.get("dummies", {})
    sides = [dummies.get(side, []) for side in ("left", "right")] if isinstance(dummies, dict) else None
    if sides is None or not all(isinstance(side, list) and all(isinstance(entry, dict) for entry in side)
                                for side in sides):
        raise extract.InputError(f"{where}: \"dummies\" must map left and right to lists of devices")
    if sizes["ring"] is not None and not isinstance(sizes["ring"], str):
        raise extract.InputError(f"{where}: \"ring\" must be a net name or null")
    if not isinstance(sizes["cell"], str) or not sizes["cell"]:
        raise extract.InputError(f"{where}: \"cell\" must be a cell name")
    known = {entry["name"] for entry in devices}
    unknown = sorted({name for name in flat + [name for group in groups for name in group] if name not in known})
    if unknown:
        raise extract.InputError(f"{where}: devices {', '.join(unknown)} are named but not described")
    return sizes


def check(gds_path, sizes_path):
    """Every layout check of one cell, as a list of results; a crash is a failed result too."""
    results = []
    try:
        _check(gds_path, sizes_path, results)
    except Exception as error:  # noqa: BLE001
        cell = results[-1].cell if results else pathlib.Path(gds_path).stem
        results.append(Result(cell, "crash", "-", False, f"the check stopped: {type(error).__name__}: {error}"))
    return results


def _check(gds_path, sizes_path, results):
    cell = pathlib.Path(gds_path).stem

    def result(check_name, item, passed, detail):
        results.append(Result(cell, check_name, item or "-", passed, detail))

    try:
        if _kind(sizes_path) == "block":
            sizes = read_block(sizes_path)
        else:
            sizes = read_sizes(sizes_path)
        cell = str(sizes["cell"])
        layout = extract.read(gds_path)
    except extract.InputError as error:
        result("input", "-", False, str(error))
        return
    top = layout.top_cell().name
    if top != cell:
        result("input", "-", False, f"{gds_path}: top cell {top}, but the sizes file describes {cell}")
        return
    if sizes["kind"] == "block":
        _check_block(layout, sizes, results)
    else:
        _check_layout(layout, sizes, results)


def _kind(path):
    path = pathlib.Path(path)
    try:
        sizes = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError, UnicodeDecodeError):
        return None
    return sizes.get("kind") if isinstance(sizes, dict) else None


def read_block(path):
    """A block's sizes file: the block's ports and ring, and each instance with the sizes of its cell."""
    try:
        sizes = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise extract.InputError(f"{path}: not a JSON sizes file ({error})") from None
    validate_block(sizes, str(path))
    return sizes


def validate_block(sizes, where):
    """A block's description, with its instances and the blocks among them, or InputError."""
    if not isinstance(sizes, dict):
        raise extract.InputError(f"{where}: a sizes file holds one JSON object")
    missing = [key for key in ("cell", "ports", "ring", "instances") if key not in sizes]
    if missing:
        raise extract.InputError(f"{where}: keys {', '.join(missing)} are missing")
    if not isinstance(sizes["ring"], str):
        raise extract.InputError(f"{where}: \"ring\" must be a net name")
    instances = sizes["instances"]
    if not isinstance(instances, list) or not instances or not all(
            isinstance(entry, dict) and isinstance(entry.get("sizes"), dict) for entry in instances):
        raise extract.InputError(f"{where}: \"instances\" must be a list of instances, each with its sizes")
    for entry in instances:
        inner = f"{where}: instance {entry.get('name')}"
        if entry["sizes"].get("kind") == "block":
            validate_block(entry["sizes"], inner)
        else:
            validate(entry["sizes"], inner)


def _check_block(layout, sizes, results):
    """Each instance alone against its own sizes, then the block whole: its labels and its ring
    around every device of every instance."""
    cell = sizes["cell"]

    def result(check_name, item, passed, detail):
        results.append(Result(cell, check_name, item or "-", passed, detail))

    for entry in sizes["instances"]:
        inner = entry["sizes"]
        source = layout.cell(inner["cell"])
        if source is None:
            result("instance", entry.get("name"), False, f"no cell {inner['cell']} in the layout")
            continue
        alone = db.Layout()
        alone.dbu = layout.dbu
        alone.create_cell(inner["cell"]).copy_tree(source)
        if inner.get("kind") == "block":
            _check_block(alone, inner, results)
        else:
            _check_layout(alone, inner, results)

    extraction = extract.Extraction(layout)
    _label_checks(extraction, result, _straps(sizes))
    units = []
    # the instances' own checks report the devices that fail to extract
    for family in ("mos", "hbt", "res"):
        found, _ = getattr(extraction, f"{family}_units")()
        units += found
    if not units:
        result("device", "-", False, "no devices found in the layout")
        return
    ring.check(extraction, sizes, db.Region([unit.box for unit in units]), result)


def _straps(sizes):
    """Sets of port labels that a block, or a block inside it, wires to one net of its own."""
    ports = {}
    found = []
    for entry in sizes["instances"]:
        for port, net in blocks.connections(entry).items():
            if net is not None:
                ports.setdefault(net, set()).add(port)
        if entry["sizes"].get("kind") == "block":
            found += _straps(entry["sizes"])
    return [frozenset(group) for group in ports.values() if len(group) > 1] + found


def _label_checks(extraction, result, straps=()):
    for text, metal, point in extraction.stray_labels:
        result("label", text, False, f"label at {point} is on no {metal}")
    nets_of = {}
    for key, names in extraction.labels.items():
        if len(names) > 1 and frozenset(names) in straps:
            result("label", "+".join(sorted(names)), True, "these labels sit on one net, which the block straps")
        elif len(names) > 1:
            result("label", "+".join(sorted(names)), False, "these labels sit on one net, which shorts the ports")
        for name in names:
            nets_of.setdefault(name, []).append(key)
    for name, keys in sorted(nets_of.items()):
        if len(keys) > 1:
            result("label", name, False, f"label {name} sits on {len(keys)} separate nets")


def _check_layout(layout, sizes, results):
    cell = str(sizes["cell"])

    def result(check_name, item, passed, detail):
        results.append(Result(cell, check_name, item or "-", passed, detail))

    family = KINDS.get(sizes["kind"])
    if family is None:
        result("kind", sizes["kind"], False,
               f"the layout check cannot read kind {sizes['kind']!r} yet; it reads {', '.join(KINDS)}")
        return

    extraction = extract.Extraction(layout)
    _label_checks(extraction, result)

    units, problems = getattr(extraction, f"{family}_units")()
    for problem in problems:
        result("device", "-", False, problem)
    if not units:
        result("device", "-", False, "no devices found in the layout")
        return

    bindings = placement_checks(extraction, sizes, family, units, result)
    if family == "mos":
        bulk.check(extraction, sizes, units, bindings, result)

    if sizes["ring"] is None:
        result("ring", "none", True, "the sizes file asks for no ring")
    else:
        devices = db.Region([unit.box for unit in units])
        ring.check(extraction, sizes, devices, result)


def placement_checks(extraction, sizes, family, units, result):
    dbu = extraction.dbu
    devices = sizes["devices"]

    # dummies
    dummies = sizes.get("dummies") or {}
    entries = dummies.get("left", []) + dummies.get("right", [])
    dummy_nets = {entry.get(role) for entry in entries for role in placement.roles(family)}
    dummy_net = dummy_nets.pop() if len(dummy_nets) == 1 else sizes.get("bulk")
    order = sizes["order"]
    two_dimensional = bool(order) and all(isinstance(row, list) for row in order)
    if entries and two_dimensional:
        result("dummies", "-", False, "dummies around a two-dimensional order are not read yet")
    for unit in units:
        nets = placement.unit_nets(unit)
        if dummy_net is not None and all(net is not None and net.label == dummy_net for net in nets):
            unit.device = "dummy"
    active = [unit for unit in units if unit.device != "dummy"]

    # mapping
    matcher = placement.Matcher(family, devices, sizes.get("ports", []))
    problems, splits = matcher.match(active)
    for unit, candidates in problems:
        fits = (f"fits {', '.join(candidates)}, too many units or more than one device" if candidates
                else "fits no device")
        result("map", unit.where(dbu), False, f"{placement.describe(unit, family)} {fits}")
    for name, keys in splits.items():
        result("map", name, False, f"net {name} is drawn as {len(keys)} separate nets")
    counts = placement.unit_counts(devices, active, problems)
    for name, drawn, asked in counts:
        result("map", name, False, f"unit count of {name}: {drawn} drawn, {asked} asked by the sizes file")
    if not problems and not splits and not counts:
        result("map", "-", True, f"{len(active)} units mapped to {len({unit.device for unit in active})} devices "
               "by their nets, each with the units the sizes file asks")

    # order
    drawn_rows = placement.rows(units)
    asked_rows = order if two_dimensional else [order]
    if sizes["kind"] == "servo":
        # a servo row names each device once and draws its fingers side by side
        fingers = {entry["name"]: entry.get("fingers", 1) for entry in devices}
        asked_rows = [[name for name in row for _ in range(fingers.get(name, 1) if row.count(name) == 1 else 1)]
                      for row in asked_rows]
    if len(drawn_rows) != len(asked_rows):
        result("order", "rows", False, f"{len(drawn_rows)} rows drawn, {len(asked_rows)} asked")
    for index, (drawn, asked) in enumerate(zip(drawn_rows, asked_rows)):
        item = f"row {index + 1}"
        if dummies and not two_dimensional:
            drawn = dummy_checks(drawn, dummies, dummy_net, family, item, result)
        names = [unit.device or "?" for unit in drawn]
        if names == asked:
            result("order", item, True, f"{len(names)} units in the order of the sizes file")
        else:
            result("order", item, False, placement.sequence_detail(names, asked))

    # type and sizes
    if family == "mos" and "mos" not in sizes:
        for entry in devices:
            kinds = sorted({unit.kind for unit in active if unit.device == entry["name"]})
            result("type", entry["name"], kinds == [entry.get("mos")],
                   f"asked {entry.get('mos')}, drawn as {', '.join(kinds) or 'nothing'} "
                   "(pmos where the gate lies in NWell)")
    elif family == "mos":
        kinds = sorted({unit.kind for unit in units})
        result("type", sizes.get("mos", "-"), kinds == [sizes.get("mos")],
               f"fingers drawn as {', '.join(kinds)} (pmos where the gate lies in NWell)")
    for entry in devices:
        owned = [unit for unit in active if unit.device == entry["name"]]
        wanted = placement.expected_size(entry, family)
        if not owned or wanted is None:
            continue
        worst = max(placement.size_error(unit, wanted) for unit in owned)
        result("size", entry["name"], worst <= placement.SIZE_TOLERANCE,
               f"{len(owned)} units of W {wanted[0]:g} um, L {wanted[1]:g} um, largest error {worst:.3f} um")

    # centroids
    for group in sizes["centroid"]:
        item = ",".join(group)
        points = []
        for name in group:
            owned = [unit for unit in active if unit.device == name]
            if not owned:
                result("centroid", item, False, f"{name} has no units in the layout")
                break
            points.append(placement.centroid(owned, dbu))
        else:
            distance = placement.spread(points)
            where = " ".join(f"({x:.3f}, {y:.3f})" for x, y in points)
            result("centroid", item, distance <= placement.CENTROID_TOLERANCE + 1e-9,
                   f"spread {distance:.4f} um (tolerance {placement.CENTROID_TOLERANCE} um), centroids {where} um")
    return matcher.bindings


def dummy_checks(row, dummies, net, family, item, result):
    """Checks the dummy units at each end of a row; returns the units between them."""
    left = dummies.get("left", [])
    right = dummies.get("right", [])
    ends = {"left": row[:len(left)], "right": row[len(row) - len(right):] if right else []}
    for side, entries in (("left", left), ("right", right)):
        drawn = ends[side]
        missing = [unit for unit in drawn if unit.device != "dummy"]
        if len(drawn) != len(entries) or missing:
            result("dummies", f"{item} {side}", False,
                   f"{len(entries)} dummies asked, {len(drawn) - len(missing)} of the {len(drawn)} end units "
                   f"have every terminal on {net}")
            continue
        wrong = []
        for unit, entry in zip(drawn, entries):
            wanted = placement.expected_size(entry, family)
            if wanted is not None and placement.size_error(unit, wanted) > placement.SIZE_TOLERANCE:
                wrong.append(entry["name"])
        result("dummies", f"{item} {side}", not wrong,
               f"{len(drawn)} dummies on {net}" + (f", sizes differ for {', '.join(wrong)}" if wrong else ""))
    return row[len(left):len(row) - len(right)]
