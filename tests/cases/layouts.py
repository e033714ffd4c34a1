"""Small layouts for the tests of sugrid check, drawn from plain shapes without the kit's PCells."""

import json
import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
RES = (24, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
TRANS = (26, 0)
EMWIND = (33, 0)
MIM = (36, 0)
METAL5 = (67, 0)
METAL5_TEXT = (67, 25)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
VMIM = (129, 0)
POLYRES = (128, 0)

CONT_SIZE = 160
CONT_PITCH = 340
RING_WIDTH = 500
FINGER_WIDTH = 1000
LENGTH = 500
SIDE = 500
FINGER_GAP = 500
TRACK_PITCH = 600
TRACK_WIDTH = 300
WELL_PITCH = 4500
WELL_START = 1000
TAP_SIZE = 400

PAIR_DEVICES = {"MA": ("da", "ga", "s"), "MB": ("db", "gb", "s")}
TRIPLE_DEVICES = dict(PAIR_DEVICES, MC=("dc", "gc", "s"))
CASCODE_DEVICES = {"MA": ("x", "ga", "s"), "MB": ("db", "gb", "x")}
WELL_DEVICES = {"MP": ("pmos", "dp", "gp", "s"), "MN": ("nmos", "dn", "gn", "vss")}
NMOS_DEVICES = {"MN": ("nmos", "dn", "gn", "sn")}
CHAIN_DEVICES = {"MP": ("pmos", "x", "gp", "vdd"), "MQ": ("pmos", "dq", "gq", "x")}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, spec, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.Box(left, bottom, right, top))

    def region(self, spec, region):
        self.cell.shapes(self.layout.layer(*spec)).insert(region)

    def text(self, spec, name, x, y):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.Text(name, db.Trans(db.Point(x, y))))

    def contact(self, x, y):
        half = CONT_SIZE // 2
        self.box(CONT, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.box(VIA1, x - 95, y - 95, x + 95, y + 95)
        self.box(METAL1, x - 150, y - 150, x + 150, y + 150)
        self.box(METAL2, x - 150, y - 150, x + 150, y + 150)

    def write(self, path):
        self.layout.write(str(path))


def centre_line(inner):
    """The ring's centre line around inner, each side a whole number of contact pitches long."""
    half = RING_WIDTH // 2
    width = -(-(inner.width() + RING_WIDTH) // CONT_PITCH) * CONT_PITCH
    height = -(-(inner.height() + RING_WIDTH) // CONT_PITCH) * CONT_PITCH
    return inner.left - half, inner.bottom - half, inner.left - half + width, inner.bottom - half + height


def ring(drawing, inner, gaps=None, cut=None, label="vss"):
    """A ptap ring around inner, its centre line a whole number of contact pitches long on every side.

    gaps maps a side ("bottom", "top") to the clearance in nm drawn between two of its middle
    contacts in place of one missing contact. cut is "diffusion" or "metal", a 300 nm break in the
    right side. label None leaves the vss label off the ring, on a Metal1 island outside it, and
    "diffusion" joins that island to the ring through an Activ strip and a contact only.
    """
    gaps = gaps or {}
    half = RING_WIDTH // 2
    left, bottom, right, top = centre_line(inner)
    width, height = right - left, top - bottom
    outer = db.Box(left - half, bottom - half, right + half, top + half)
    band = db.Region(outer) - db.Region(db.Box(left + half, bottom + half, right - half, top - half))
    middle = (bottom + top) // 2
    breaks = db.Region(db.Box(right - half - 10, middle - 150, right + half + 10, middle + 150))
    drawing.region(ACTIV, band - breaks if cut == "diffusion" else band)
    drawing.region(METAL1, band - breaks if cut == "metal" else band)
    drawing.region(PSD, band.sized(30))

    centres = []
    for side, (x0, y0, dx, dy, count) in {
        "bottom": (left, bottom, 1, 0, width // CONT_PITCH),
        "right": (right, bottom, 0, 1, height // CONT_PITCH),
        "top": (right, top, -1, 0, width // CONT_PITCH),
        "left": (left, top, 0, -1, height // CONT_PITCH),
    }.items():
        points = [[x0 + dx * index * CONT_PITCH, y0 + dy * index * CONT_PITCH] for index in range(count)]
        if side in gaps:
            # one contact removed and its left neighbour moved, so exactly one clearance is gaps[side]
            missing = count // 2
            move = (2 * CONT_PITCH - CONT_SIZE) - gaps[side]
            points[missing - 1][0] += dx * move
            del points[missing]
        centres += points
    for x, y in centres:
        if cut == "diffusion" and not breaks.interacting(db.Region(db.Box(x - 80, y - 80, x + 80, y + 80))).is_empty():
            continue
        drawing.contact(x, y)

    if label in (None, "diffusion"):
        drawing.box(METAL1, outer.left - 2000, middle - 300, outer.left - 1400, middle + 300)
        drawing.text(METAL1_TEXT, "vss", outer.left - 1700, middle)
    if label == "diffusion":
        drawing.box(ACTIV, outer.left - 2000, middle - 150, outer.left, middle + 150)
        drawing.contact(outer.left - 1700, middle)
    else:
        drawing.text(METAL1_TEXT, label, left, middle)
    return outer


def mos_row(name, drawn, devices=PAIR_DEVICES, dummies=1, shifts=None, ring_options=None, internal=(), split=(),
            bridge=False):
    """A row of nmos fingers in the order drawn (letters, A for MA), each net on a Metal2 track.

    shifts moves the finger at an index of drawn by so many nm, leaving the others in place. Nets
    in internal get no label, and nets in split are drawn as two unlabelled tracks, every other
    terminal on each. bridge draws a ptap strip across the ring between the second and third
    fingers, which splits the ring's hole in two.
    """
    shifts = shifts or {}
    drawn = [f"M{letter}" for letter in drawn]
    drawing = Drawing(name)
    fingers = ["dummy"] * dummies + list(drawn) + ["dummy"] * dummies

    start = 0
    terminals = []
    seen = {}
    for index, device in enumerate(fingers):
        x = start + (shifts.get(index - dummies, 0) if device != "dummy" else 0)
        finger(drawing, x)
        if device == "dummy":
            nets = ("vss", "vss", "vss")
        else:
            drain, gate, source = devices[device]
            nets = (source, drain, gate) if index % 2 == 0 else (drain, source, gate)
        for net, place, side in zip(nets, (x + SIDE // 2, x + SIDE + LENGTH + SIDE // 2, x + SIDE + LENGTH // 2),
                                    ("low", "low", "high")):
            if net in split:
                seen[net] = seen.get(net, 0) + 1
                net = f"{net}_{seen[net] % 2}"
            terminals.append((net, place, side))
        start += 2 * SIDE + LENGTH + FINGER_GAP
    row_right = start - FINGER_GAP
    unlabelled = set(internal) | {f"{net}_{half}" for net in split for half in (0, 1)}
    bridge_x = (dummies + 2) * (2 * SIDE + LENGTH + FINGER_GAP) - FINGER_GAP // 2 if bridge else None
    route(drawing, terminals, row_right, unlabelled, ring_options, bridge_x)
    return drawing


def finger(drawing, x):
    """One finger at x, its gate contacted above the diffusion."""
    drawing.box(ACTIV, x, 0, x + 2 * SIDE + LENGTH, FINGER_WIDTH)
    drawing.box(GATPOLY, x + SIDE, -180, x + SIDE + LENGTH, 1800)
    drawing.contact(x + SIDE + LENGTH // 2, 1580)
    drawing.box(METAL1, x + SIDE + 100, 1430, x + SIDE + LENGTH - 100, 1730)
    for offset in (SIDE // 2, SIDE + LENGTH + SIDE // 2):
        drawing.contact(x + offset, FINGER_WIDTH // 2)


def route(drawing, terminals, row_right, unlabelled=(), ring_options=None, bridge_x=None, with_ring=True):
    """Each net of terminals on a Metal2 track, below the row for "low" terminals and above it
    for "high" ones, labelled unless unlabelled; vss terminals run to the ptap ring instead.
    bridge_x places a ptap strip across the ring, and with_ring False leaves the ring out."""
    low_nets, high_nets = [], []
    for net, _, side in terminals:
        names = low_nets if side == "low" else high_nets
        if net != "vss" and net not in names:
            names.append(net)
    low_y = {net: -800 - index * TRACK_PITCH for index, net in enumerate(low_nets)}
    high_y = {net: 2400 + index * TRACK_PITCH for index, net in enumerate(high_nets)}
    bottom = min(low_y.values()) - 900
    top = max(high_y.values()) + 900

    inner = db.Box(-1500, bottom, row_right + 1000, top)
    _, ring_bottom, _, ring_top = centre_line(inner)
    if bridge_x is not None:
        drawing.box(ACTIV, bridge_x - 100, ring_bottom, bridge_x + 100, ring_top)
        drawing.box(PSD, bridge_x - 130, ring_bottom, bridge_x + 130, ring_top)
    for net, xc, side in terminals:
        if side == "low":
            end = low_y.get(net, ring_bottom)
            drawing.box(METAL1, xc - 150, end - 150 if net != "vss" else end, xc + 150, FINGER_WIDTH - 200)
        else:
            end = high_y.get(net, ring_top)
            drawing.box(METAL1, xc - 150, 1500, xc + 150, end + 150 if net != "vss" else end)
        if net != "vss":
            drawing.via1(xc, end)
    for net, y in list(low_y.items()) + list(high_y.items()):
        drawing.box(METAL2, -1000, y - TRACK_WIDTH // 2, row_right + 300, y + TRACK_WIDTH // 2)
        if net not in unlabelled:
            drawing.text(METAL2_TEXT, net, -900, y)
    if with_ring:
        ring(drawing, inner, **(ring_options or {}))


def mos_sizes(name, asked, devices=PAIR_DEVICES, dummies=1, centroid=None, ring_net="vss", internal=()):
    def entry(device_name, nets, fingers):
        drain, gate, source = nets
        return {"name": device_name, "w": fingers * FINGER_WIDTH / 1000, "l": LENGTH / 1000, "fingers": fingers,
                "d": drain, "g": gate, "s": source}

    asked = [f"M{letter}" for letter in asked]
    counts = {device: asked.count(device) for device in devices}
    side = [entry(f"D{index}", ("vss",) * 3, 1) for index in range(dummies)]
    return {
        "cell": name, "kind": "mos_row", "kit": "ihp-sg13g2", "unit": "um", "mos": "nmos", "bulk": "vss",
        "ports": sorted({net for nets in devices.values() for net in nets} - set(internal) | {"vss"}),
        "devices": [entry(device, nets, counts[device]) for device, nets in devices.items()],
        "dummies": {"left": side, "right": [dict(item, name=f"DR{index}") for index, item in enumerate(side)]},
        "order": list(asked),
        "centroid": [list(devices)] if centroid is None else centroid,
        "ring": ring_net,
    }


def well_row(name, fingers, devices=WELL_DEVICES, taps=None, internal=(), ring_options=None, with_ring=True):
    """Single MOS fingers from plain shapes, left to right, each net on a Metal2 track, in a ptap ring on vss.

    fingers names the device of each finger (letters, P for MP). Each PMOS finger lies in an NWell of
    its own. taps gives for each finger in turn the nets of its taps (ntaps in the well of a PMOS
    finger, ptaps beside an NMOS one), each tied in Metal1 to its net's track: the first tap left of
    the finger, a second right of it. Where taps is None, every PMOS well has one tap on vdd and no
    NMOS finger has a tap. Nets in internal get no label.
    """
    drawing = Drawing(name)
    terminals = []
    x = WELL_START
    for index, letter in enumerate(fingers):
        mos, drain, gate, source = devices[f"M{letter}"]
        finger(drawing, x)
        terminals += [(source, x + SIDE // 2, "low"), (drain, x + SIDE + LENGTH + SIDE // 2, "low"),
                      (gate, x + SIDE + LENGTH // 2, "high")]
        nets = taps[index] if taps is not None else (("vdd",) if mos == "pmos" else ())
        for net, left in zip(nets, (x - 900, x + 2000)):
            drawing.box(ACTIV, left, 300, left + TAP_SIZE, 300 + TAP_SIZE)
            drawing.contact(left + TAP_SIZE // 2, 300 + TAP_SIZE // 2)
            if mos == "nmos":
                drawing.box(PSD, left - 30, 270, left + TAP_SIZE + 30, 330 + TAP_SIZE)
            terminals.append((net, left + TAP_SIZE // 2, "low"))
        if mos == "pmos":
            finger_right = x + 2 * SIDE + LENGTH
            drawing.box(PSD, x - 100, -100, finger_right + 100, FINGER_WIDTH + 100)
            drawing.box(NWELL, x - 1200, -300, x + 2700 if len(nets) > 1 else finger_right + 300, FINGER_WIDTH + 300)
        x += WELL_PITCH
    route(drawing, terminals, x - WELL_PITCH + 2700, set(internal), ring_options, with_ring=with_ring)
    return drawing


def well_sizes(name, fingers, bulks, devices=WELL_DEVICES, internal=(), ring_net="vss"):
    """A sizes file of the servo kind for well_row, bulks giving the "b" of each device."""
    counts = {f"M{letter}": fingers.count(letter) for letter in fingers}
    entries = []
    for device, count in counts.items():
        mos, drain, gate, source = devices[device]
        entries.append({"name": device, "mos": mos, "w": count * FINGER_WIDTH / 1000, "l": LENGTH / 1000,
                        "fingers": count, "d": drain, "g": gate, "s": source, "b": bulks[device]})
    nets = {entry[role] for entry in entries for role in "dgsb"} | ({ring_net} if ring_net else set())
    return {
        "cell": name, "kind": "servo", "kit": "ihp-sg13g2", "unit": "um",
        "ports": sorted(nets - set(internal)),
        "devices": entries,
        "order": [f"M{letter}" for letter in fingers],
        "centroid": [],
        "ring": ring_net,
    }


def hbt_array(name, drawn, with_ring=True):
    """npn units from plain shapes, rows top first.

    Each terminal rises on a Metal2 strap of its own to a labelled Metal3 rail of its net above the array.
    """
    nets = {"Q1": ("c1", "b", "e"), "Q2": ("c2", "b", "e")}
    rails = ["c1", "c2", "b", "e"]
    drawing = Drawing(name)
    pitch_x, pitch_y = 2600, 3600
    rail_y = {net: 2600 + index * 400 for index, net in enumerate(rails)}
    for row_index, row in enumerate(drawn):
        y = -row_index * pitch_y
        for column, device in enumerate(row):
            x = column * pitch_x
            drawing.box(TRANS, x - 1100, y - 1600, x + 1100, y + 1600)
            drawing.box(EMWIND, x - 35, y - 450, x + 35, y + 450)
            drawing.box(ACTIV, x - 800, y + 1000, x + 800, y + 1300)
            drawing.box(CONT, x - 700, y + 1070, x + 700, y + 1230)
            drawing.box(CONT, x - 700, y - 1230, x + 700, y - 1070)
            pads = {"c": y + 1200, "b": y - 1200, "e": y}
            for terminal, (role, net) in enumerate(zip("cbe", nets[device])):
                pad_y = pads[role]
                drawing.box(METAL1, x - 900, pad_y - 200 if role != "e" else y - 700,
                            x + 900, pad_y + 200 if role != "e" else y + 700)
                strap = x - 800 + (3 * row_index + terminal) * 150
                drawing.box(VIA1, strap - 50, pad_y - 50, strap + 50, pad_y + 50)
                drawing.box(METAL2, strap - 60, pad_y - 60, strap + 60, rail_y[net] + 60)
                drawing.box(VIA2, strap - 50, rail_y[net] - 50, strap + 50, rail_y[net] + 50)
    columns = max(len(row) for row in drawn)
    for net, y in rail_y.items():
        drawing.box(METAL3, -1500, y - 100, (columns - 1) * pitch_x + 1500, y + 100)
        drawing.text(METAL3_TEXT, net, -1400, y)
    if with_ring:
        inner = db.Box(-2000, -(len(drawn) - 1) * pitch_y - 2500, (columns - 1) * pitch_x + 2000, 2500)
        ring(drawing, inner)
    sizes = {
        "cell": name, "kind": "hbt_array", "kit": "ihp-sg13g2", "unit": "um", "bulk": "vss",
        "ports": rails + ["vss"],
        "devices": [{"name": device, "units": sum(row.count(device) for row in drawn), "c": c, "b": b, "e": e}
                    for device, (c, b, e) in nets.items()],
        "centroid": [["Q1", "Q2"]],
        "ring": "vss" if with_ring else None,
    }
    return drawing, sizes


def mim_pair(name, drawn):
    """MIM plates from plain shapes on one Metal5 bottom plate, rows top first.

    Each top plate reaches through Vmim and TopMetal1 to a TopVia2 and a TopMetal2 strap of its net,
    which runs to a labelled TopMetal2 rail, p1 above the plates and p2 below them.
    """
    nets = {"C1": "p1", "C2": "p2"}
    drawing = Drawing(name)
    pitch = 8000
    rows, columns = len(drawn), max(len(row) for row in drawn)
    drawing.box(METAL5, -600, -(rows - 1) * pitch - 600, (columns - 1) * pitch + 5600, 5600)
    drawing.text(METAL5_TEXT, "n", -400, -400)
    rail_y = {"p1": 7000, "p2": -(rows - 1) * pitch - 2000}
    for row_index, row in enumerate(drawn):
        y = -row_index * pitch
        for column, device in enumerate(row):
            x = column * pitch
            drawing.box(MIM, x, y, x + 5000, y + 5000)
            drawing.box(VMIM, x + 2290, y + 2290, x + 2710, y + 2710)
            drawing.box(TOPMETAL1, x - 20, y - 20, x + 5020, y + 5020)
            strap = x + 1000 + 1500 * row_index
            drawing.box(TOPVIA2, strap - 200, y + 2300, strap + 200, y + 2700)
            rail = rail_y[nets[device]]
            drawing.box(TOPMETAL2, strap - 300, min(y + 2200, rail - 300), strap + 300, max(y + 2800, rail + 300))
    for net, y in rail_y.items():
        drawing.box(TOPMETAL2, -1000, y - 300, (columns - 1) * pitch + 6000, y + 300)
        drawing.text(TOPMETAL2_TEXT, net, -900, y)
    sizes = {
        "cell": name, "kind": "mim_row", "kit": "ihp-sg13g2", "unit": "um",
        "ports": ["p1", "p2", "n"],
        "devices": [{"name": device, "units": sum(row.count(device) for row in drawn), "top": top, "bottom": "n"}
                    for device, top in nets.items()],
        "centroid": [["C1", "C2"]],
        "ring": None,
    }
    return drawing, sizes


def res_row(name, drawn):
    """Resistor segments from plain shapes in the positions drawn, joined in series R1, R2, ... by name.

    Each end reaches a Metal2 track of its net, below the row for the lower end and above it for
    the upper one, and a net on both sides is joined by a Metal3 column at the right. Only plus
    and minus are labelled.
    """
    count = len(drawn)
    ends = {f"R{index + 1}": ("plus" if index == 0 else f"n{index}", "minus" if index == count - 1 else f"n{index + 1}")
            for index in range(count)}
    drawing = Drawing(name)
    terminals = []
    for position, device in enumerate(drawn):
        x = position * 2000
        drawing.box(POLYRES, x, 0, x + 500, 5000)
        drawing.box(RES, x, 0, x + 500, 5000)
        lower, upper = ends[device] if position % 2 == 0 else ends[device][::-1]
        for net, y, side in ((lower, -300, "low"), (upper, 5300, "high")):
            drawing.box(GATPOLY, x, y - 300, x + 500, y + 300)
            drawing.contact(x + 250, y)
            terminals.append((net, x + 250, y, side))
    low_nets = [net for net, _, _, side in terminals if side == "low"]
    high_nets = [net for net, _, _, side in terminals if side == "high"]
    low_y = {net: -1500 - index * TRACK_PITCH for index, net in enumerate(low_nets)}
    high_y = {net: 6500 + index * TRACK_PITCH for index, net in enumerate(high_nets)}
    right = (count - 1) * 2000 + 500
    for net, x, y, side in terminals:
        track = low_y[net] if side == "low" else high_y[net]
        drawing.box(METAL1, x - 150, min(y, track) - 150, x + 150, max(y, track) + 150)
        drawing.via1(x, track)
    for net, y in list(low_y.items()) + list(high_y.items()):
        drawing.box(METAL2, -1000, y - TRACK_WIDTH // 2, right + 2000, y + TRACK_WIDTH // 2)
        if net in ("plus", "minus"):
            drawing.text(METAL2_TEXT, net, -900, y)
    for index, net in enumerate(net for net in low_y if net in high_y):
        column = right + 800 + index * 600
        drawing.box(METAL3, column - 150, low_y[net] - 150, column + 150, high_y[net] + 150)
        for y in (low_y[net], high_y[net]):
            drawing.box(VIA2, column - 95, y - 95, column + 95, y + 95)
            drawing.box(METAL2, column - 150, y - 150, column + 150, y + 150)
    inner = db.Box(-1500, min(low_y.values()) - 900, right + 800 + 600 * count, max(high_y.values()) + 900)
    ring(drawing, inner)
    sizes = {
        "cell": name, "kind": "res_serpentine", "kit": "ihp-sg13g2", "unit": "um",
        "ports": ["plus", "minus", "vss"],
        "devices": [{"name": device, "w": 0.5, "l": 5.0, "plus": plus, "minus": minus, "bulk": "vss"}
                    for device, (plus, minus) in ends.items()],
        "order": [f"R{index + 1}" for index in range(count)],
        "centroid": [],
        "ring": "vss",
    }
    return drawing, sizes


def write(drawing, sizes, folder, name=None):
    """Writes CELL.gds and CELL.json into folder and returns both paths."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = name or sizes["cell"]
    gds, json_path = folder / f"{name}.gds", folder / f"{name}.json"
    drawing.write(gds)
    json_path.write_text(json.dumps(sizes, indent=1) + "\n")
    return gds, json_path


def main(folder):
    write(mos_row("abba", "ABBA"), mos_sizes("abba", "ABBA"), folder)
    drawing, sizes = hbt_array("hbt", [["Q2", "Q2", "Q2"], ["Q2", "Q1", "Q2"], ["Q2", "Q2", "Q2"]])
    write(drawing, dict(sizes, order=[["Q2", "Q2", "Q2"], ["Q2", "Q1", "Q2"], ["Q2", "Q2", "Q2"]]), folder)
    drawing, sizes = mim_pair("mim", [["C1", "C2"], ["C2", "C1"]])
    write(drawing, dict(sizes, order=[["C1", "C2"], ["C2", "C1"]]), folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
