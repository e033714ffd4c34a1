import pya

from . import draw, ring, tech

STRAP_INNER = 600
STRAP_OUTER = 900
STUB_Y = 1170
TRACK_X = 1600
TRACK_WIDTH = 300
BUS_OFFSET = 700
VIA_PITCH = tech.VIA_SIZE + tech.VIA_SPACE


def unit_cell(layout):
    """The kit's npn13G2, one emitter of 0.07 um by 0.9 um, and its geometry.

    Returns the cell, the hole of its own substrate-tie ring, the ring width, the
    emitter plate on Metal2 and the span of the base and collector bars on Metal1, all
    relative to the emitter centre.
    """
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
    if device is None:
        raise RuntimeError("the kit library has no PCell npn13G2")
    activ = pya.Region(device.begin_shapes_rec(draw.layer(layout, tech.ACTIV)))
    holes = activ.holes()
    if holes.count() != 1:
        raise RuntimeError(f"npn13G2 has {holes.count()} holes in its Activ ring, expected one")
    hole = holes.bbox()
    width = activ.bbox().right - hole.right
    plate = device.bbox_per_layer(draw.layer(layout, tech.METAL2))
    bars = device.bbox_per_layer(draw.layer(layout, tech.METAL1))
    return device, hole, width, plate, bars


def diode(cell, x, y, bars):
    """Collector tied to base by a Metal1 strap on each side of the emitter."""
    for sign in (-1, 1):
        draw.box(cell, tech.METAL1, x + sign * STRAP_INNER, y + bars.bottom, x + sign * STRAP_OUTER, y + bars.top)


def stub(cell, x, y, side):
    """Collector and base up to the Metal3 track on the given side (-1 left, 1 right)."""
    strap = x + side * (STRAP_INNER + STRAP_OUTER) // 2
    track = x + side * TRACK_X
    draw.via1(cell, strap, y + STUB_Y)
    half = tech.VIA_SIZE // 2 + tech.METAL_ENDCAP + 10
    draw.box(cell, tech.METAL2, strap, y + STUB_Y - half, track, y + STUB_Y + half)
    draw.via2(cell, track, y + STUB_Y)


def tap_column(cell, x, bottom, top, metal1):
    """Contacts, Metal1 and Via1 where an emitter bar crosses a tie ring line at x."""
    inset = tech.ACTIV_CONT_ENCLOSURE
    if metal1:
        half = ring.WIDTH // 2
        draw.box(cell, tech.METAL1, x - half, bottom, x + half, top)
        draw.contacts(cell, bottom + inset, top - inset, x, vertical=True)
    count = max(1, (top - bottom - 2 * tech.METAL_ENDCAP - tech.VIA_SIZE) // VIA_PITCH + 1)
    used = (count - 1) * VIA_PITCH
    first = (bottom + top - used) // 2
    for index in range(count):
        draw.via1(cell, x, first + index * VIA_PITCH)


def build(layout, sizes):
    """npn13G2 units on a grid in the order of the sizes file, their substrate-tie rings shared.

    Every emitter row is one Metal2 bar tied to the ring lines it crosses. Each net of
    collector and base has one Metal3 track in each column, the first device's on the
    right running down to a bus below the ring and the second device's on the left
    running up to a bus above it.
    """
    top = layout.create_cell(sizes["cell"])
    device, hole, ring_width, plate, bars = unit_cell(layout)
    if ring_width != ring.WIDTH:
        raise ValueError(f"the npn13G2 tie ring is {ring_width} nm wide, the guard ring {ring.WIDTH} nm")
    pitch_x = hole.width() + ring_width
    pitch_y = hole.height() + ring_width
    order = sizes["order"]
    rows = len(order)
    columns = len(order[0])
    if any(len(line) != columns for line in order):
        raise ValueError(f"{sizes['cell']}: the rows of the order differ in length")

    nets = {entry["name"]: entry for entry in sizes["devices"]}
    collectors = [entry["c"] for entry in sizes["devices"]]
    if len(set(collectors)) != 2 or len(collectors) != 2:
        raise ValueError(f"{sizes['cell']}: an HBT array has two devices on two collector nets, got {collectors}")
    sides = dict(zip(collectors, (1, -1)))
    emitters = {entry["e"] for entry in sizes["devices"]}
    if emitters != {sizes["ring"]} or sizes["ring"] not in sizes["ports"]:
        raise ValueError(f"{sizes['cell']}: every emitter and the ring must be on one port, got {sorted(emitters)}")

    spans = {}
    for row, line in enumerate(order):
        y = (rows - 1 - row) * pitch_y
        for column, name in enumerate(line):
            x = column * pitch_x
            top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(pya.Point(x, y))))
            diode(top, x, y, bars)
            net = nets[name]["c"]
            stub(top, x, y, sides[net])
            spans.setdefault((net, column), []).append(y + STUB_Y)

    inner = pya.Box(hole.left, hole.bottom, (columns - 1) * pitch_x + hole.right, (rows - 1) * pitch_y + hole.top)
    outer = ring.guard_ring(top, f"{sizes['cell']}_ring", inner, "ptap")

    line_x = [inner.left - ring_width // 2] + [
        column * pitch_x + hole.right + ring_width // 2 for column in range(columns - 1)
    ] + [inner.right + ring_width // 2]
    for row in range(rows):
        y = (rows - 1 - row) * pitch_y
        draw.box(top, tech.METAL2, line_x[0] - ring_width // 2, y + plate.bottom, line_x[-1] + ring_width // 2, y + plate.top)
        for index, x in enumerate(line_x):
            tap_column(top, x, y + plate.bottom, y + plate.top, metal1=0 < index < len(line_x) - 1)

    half = TRACK_WIDTH // 2
    bus_y = {1: outer.bottom - BUS_OFFSET, -1: outer.top + BUS_OFFSET}
    bus_ends = {}
    for (net, column), ys in spans.items():
        side = sides[net]
        x = column * pitch_x + side * TRACK_X
        end = bus_y[side]
        draw.box(top, tech.METAL3, x - half, min(ys + [end]), x + half, max(ys + [end]))
        bus_ends.setdefault(net, []).append(x)
    for net, xs in bus_ends.items():
        y = bus_y[sides[net]]
        draw.box(top, tech.METAL3, min(xs) - half, y - half, max(xs) + half, y + half)
        draw.label(top, "Metal3", net, min(xs), y)

    emitter = sizes["ring"]
    draw.label(top, "Metal1", emitter, outer.left + ring.WIDTH // 2, (outer.bottom + outer.top) // 2, half=200)
    for port in sizes["ports"]:
        if port not in bus_ends and port != emitter:
            raise ValueError(f"{sizes['cell']}: port {port} is on no device")
    return top
