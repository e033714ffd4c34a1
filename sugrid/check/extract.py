import pathlib
from dataclasses import dataclass, field

import klayout.db as db

from . import layers

GDS_HEADER = b"\x00\x06\x00\x02"
STEP = 10


class InputError(ValueError):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if not head:
        raise InputError(f"{path}: the file is empty")
    if head != GDS_HEADER:
        raise InputError(f"{path}: not a GDS file (it does not begin with a GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, expected exactly one")
    return layout


@dataclass(frozen=True)
class Net:
    key: int
    labels: frozenset

    @property
    def label(self):
        """The port name, "a+b" for a net with two labels, or None for an unlabelled net."""
        return "+".join(sorted(self.labels)) if self.labels else None

    def __str__(self):
        return self.label or f"unlabelled net {self.key}"


@dataclass
class Unit:
    kind: str
    box: db.Box
    area: int
    nets: dict
    size: dict = field(default_factory=dict)
    device: str = None

    def centre(self, dbu):
        centre = self.box.center()
        return centre.x * dbu, centre.y * dbu

    def where(self, dbu):
        x, y = self.centre(dbu)
        return f"({x:.3f}, {y:.3f}) um"


def inside_point(polygon):
    """A point inside polygon, which may have holes or be concave."""
    for piece in polygon.decompose_convex(db.Polygon.PO_any):
        points = list(piece.each_point())
        x = sum(point.x for point in points) // len(points)
        y = sum(point.y for point in points) // len(points)
        point = db.Point(x, y)
        if polygon.inside(point):
            return point
    raise ValueError(f"no inner point found in {polygon}")


def loops(region, contents):
    """(polygon, holes) of every merged polygon of region that encloses all of contents.

    A polygon encloses the contents where they lie inside its outer contour and clear of the
    polygon itself, in one hole or in several, as in a ring merged with inner tap rows.
    """
    found = []
    for polygon in region.merged().each():
        body = db.Region(polygon)
        contour = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if polygon.holes() and (contents - contour).is_empty() and (contents & body).is_empty():
            found.append((polygon, contour - body))
    return found


class Connectivity:
    """Nets of a flattened cell through the metal stack as drawn, and with devices also through
    contacts to diffusion, poly, emitter windows and MIM plates; each net named by its port labels."""

    def __init__(self, layout, top, devices):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {
            spec: self.l2n.make_layer(layout.layer(*spec), name) for spec, name in layers.NAMES.items()
        }
        region = self.regions
        self.diffusion = region[layers.ACTIV] - region[layers.GATPOLY]
        self.l2n.register(self.diffusion, "diffusion")
        # a resistor body joins its ends only through the resistor, so it is cut out of the poly
        self.poly = region[layers.GATPOLY] - region[layers.POLYRES]
        self.l2n.register(self.poly, "poly")

        # conductors
        connections = [(region[lower], region[upper]) for lower, upper in zip(layers.STACK, layers.STACK[1:])]
        if devices:
            connections += [
                (self.diffusion, region[layers.CONT]),
                (self.poly, region[layers.CONT]),
                (region[layers.CONT], region[layers.METAL1]),
                (region[layers.EMWIND], region[layers.METAL1]),
                (region[layers.MIM], region[layers.VMIM]),
                (region[layers.VMIM], region[layers.TOPMETAL1]),
            ]
        for spec in layers.NAMES:
            self.l2n.connect(region[spec])
        self.l2n.connect(self.diffusion)
        self.l2n.connect(self.poly)
        for lower, upper in connections:
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()

        # port labels
        self.labels = {}
        self.stray_labels = []
        for text_spec, metal in layers.LABELS.items():
            for shape in top.shapes(layout.layer(*text_spec)).each(db.Shapes.STexts):
                point = shape.text.trans.disp
                net = self.l2n.probe_net(region[metal], point)
                if net is None:
                    self.stray_labels.append((shape.text_string, layers.NAMES[metal], point))
                else:
                    self.labels.setdefault(net.cluster_id, set()).add(shape.text_string)

    def net(self, spec_or_region, point):
        region = self.regions[spec_or_region] if isinstance(spec_or_region, tuple) else spec_or_region
        found = self.l2n.probe_net(region, point)
        if found is None:
            return None
        return Net(found.cluster_id, frozenset(self.labels.get(found.cluster_id, ())))


class Extraction:
    """Devices and nets of a cell, flattened first."""

    def __init__(self, layout):
        self.layout = layout
        self.dbu = layout.dbu
        self.top = layout.top_cell()
        self.top.flatten(True)
        self.connectivity = Connectivity(layout, self.top, devices=True)
        self.metal = Connectivity(layout, self.top, devices=False)
        self.regions = self.connectivity.regions
        self.diffusion = self.connectivity.diffusion
        self.poly = self.connectivity.poly
        self.labels = self.connectivity.labels
        self.stray_labels = self.connectivity.stray_labels
        self.gates = (self.regions[layers.ACTIV] & self.regions[layers.GATPOLY]).merged()

    def net(self, spec_or_region, point):
        return self.connectivity.net(spec_or_region, point)

    def mos_units(self):
        """Every gate finger, GatPoly over Activ, with its gate net and the diffusion net on each side."""
        units, problems = [], []
        nwell = self.regions[layers.NWELL]
        for polygon in self.gates.each():
            box = polygon.bbox()
            centre = box.center()
            kind = "pmos" if not db.Region(polygon).interacting(nwell).is_empty() else "nmos"
            gate = self.net(self.poly, inside_point(polygon))
            left = self.net(self.diffusion, db.Point(box.left - STEP, centre.y))
            right = self.net(self.diffusion, db.Point(box.right + STEP, centre.y))
            if left is not None and right is not None:
                width, length = box.height(), box.width()
            else:
                left = self.net(self.diffusion, db.Point(centre.x, box.bottom - STEP))
                right = self.net(self.diffusion, db.Point(centre.x, box.top + STEP))
                width, length = box.width(), box.height()
            unit = Unit(kind, box, polygon.area(), {"g": gate, "ends": (left, right)},
                        {"w": width * self.dbu, "l": length * self.dbu})
            if left is None or right is None:
                problems.append(f"gate at {unit.where(self.dbu)} has diffusion on fewer than two sides")
                continue
            units.append(unit)
        return units, problems

    def hbt_units(self):
        """Every emitter window, with the emitter net and the collector and base nets of its device."""
        units, problems = [], []
        region = self.regions
        markers = list(region[layers.TRANS].merged().each())
        contacts = region[layers.CONT]
        for window in region[layers.EMWIND].merged().each():
            box = window.bbox()
            unit = Unit("npn", box, window.area(), {"e": self.net(layers.EMWIND, inside_point(window))})
            owners = [marker for marker in markers if (db.Region(window) - db.Region(marker)).is_empty()]
            if len(owners) != 1:
                problems.append(f"emitter window at {unit.where(self.dbu)} lies in {len(owners)} TRANS markers, not one")
                continue
            inside = contacts & db.Region(owners[0])
            for role, found in (("c", inside.interacting(region[layers.ACTIV])),
                                ("b", inside.not_interacting(region[layers.ACTIV]))):
                nets = {self.net(contacts, inside_point(contact)) for contact in found.each()}
                if len(nets) != 1 or None in nets:
                    names = ", ".join(sorted(str(net) for net in nets if net)) or "none"
                    problems.append(f"emitter window at {unit.where(self.dbu)}: {role} contacts on nets {names}")
                    break
                unit.nets[role] = nets.pop()
            else:
                units.append(unit)
        return units, problems

    def mim_units(self):
        """Every MIM plate, with its top plate net (through Vmim) and the Metal5 net below."""
        units, problems = [], []
        for plate in self.regions[layers.MIM].merged().each():
            point = inside_point(plate)
            box = plate.bbox()
            unit = Unit("mim", box, plate.area(),
                        {"top": self.net(layers.MIM, point), "bottom": self.net(layers.METAL5, point)},
                        {"w": box.width() * self.dbu, "l": box.height() * self.dbu})
            if unit.nets["bottom"] is None:
                problems.append(f"MIM at {unit.where(self.dbu)} has no Metal5 below it")
                continue
            units.append(unit)
        return units, problems

    def res_units(self):
        """Every resistor body (PolyRes, as drawn by rsil, rppd and rhigh) with the poly net beyond each end."""
        units, problems = [], []
        bodies = self.regions[layers.POLYRES].merged()
        for body in bodies.each():
            box = body.bbox()
            centre = box.center()
            if box.height() >= box.width():
                ends = (db.Point(centre.x, box.bottom - STEP), db.Point(centre.x, box.top + STEP))
                width, length = box.width(), box.height()
            else:
                ends = (db.Point(box.left - STEP, centre.y), db.Point(box.right + STEP, centre.y))
                width, length = box.height(), box.width()
            nets = tuple(self.net(self.poly, point) for point in ends)
            unit = Unit("res", box, body.area(), {"ends": nets}, {"w": width * self.dbu, "l": length * self.dbu})
            if None in nets:
                problems.append(f"resistor body at {unit.where(self.dbu)} has poly at fewer than two ends")
                continue
            units.append(unit)
        return units, problems

    def tap_nets(self, pieces):
        """Net of each tap diffusion in pieces, through its contacts and metal."""
        return {self.net(self.diffusion, inside_point(piece)) for piece in (pieces & self.diffusion).merged().each()}

    def wells(self):
        """Every merged NWell with the nets of the ntaps inside it."""
        taps = self.taps("ntap")
        found = []
        for polygon in self.regions[layers.NWELL].merged().each():
            well = db.Region(polygon)
            found.append((polygon, well, self.tap_nets(taps.interacting(well))))
        return found

    def substrate(self):
        """Nets of the ptaps, which the substrate joins."""
        return self.tap_nets(self.taps("ptap"))

    def taps(self, kind):
        region = self.regions
        activ, psd, nwell = region[layers.ACTIV], region[layers.PSD], region[layers.NWELL]
        if kind == "ptap":
            return ((activ & psd) - nwell).merged()
        return ((activ & nwell) - psd).merged()
