import pya

from .. import blocks
from . import array, draw, hbt, mim, pseudores, resistor, ring, servo, tech

GENERATORS = {
    "mos_row": array.build,
    "hbt_array": hbt.build,
    "res_serpentine": resistor.build,
    "servo": servo.build,
    "mim_row": mim.build,
    "pseudores": pseudores.build,
}
TEXT_LAYERS = {spec[2]: (name, spec[0]) for name, spec in tech.PIN_LAYERS.items()}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = {"Metal1": tech.VIA1, "Metal2": tech.VIA2, "Metal3": tech.VIA3}
METALS = {"Metal1": tech.METAL1, "Metal2": tech.METAL2, "Metal3": tech.METAL3, "Metal4": tech.METAL4,
          "Metal5": tech.METAL5, "TopMetal1": tech.TOPMETAL1}
INSTANCE_GAP = 4000
ROW_GAP = 4000
TRUNK_PITCH = 1000
WIRE = 300
PAD_SHORT = 155
PAD_LONG = 250
RING_MARGIN = 1500
QUIET_GAP = 4000
QUIET_RUN = 5000


def pins(cell):
    """Labels drawn in a cell itself, as {net: [(metal, point)]}."""
    layout = cell.layout()
    found = {}
    for text_spec, (metal, _) in TEXT_LAYERS.items():
        for shape in cell.shapes(draw.layer(layout, text_spec)).each():
            if shape.is_text():
                point = pya.Point(shape.text_pos.x, shape.text_pos.y)
                found.setdefault(shape.text_string, []).append((metal, point))
    return found


def stack(cell, x, y, low, high="Metal4"):
    """Vias with their pads from metal low up to metal high at (x, y); from Metal5 or TopMetal1
    they go down to Metal4."""
    if low == "TopMetal1":
        half = tech.TOPVIA1_SIZE // 2
        draw.box(cell, tech.TOPVIA1, x - half, y - half, x + half, y + half)
        outer = half + tech.METAL5_TOPVIA1_ENCLOSURE
        draw.box(cell, tech.METAL5, x - outer, y - outer, x + outer, y + outer)
        low = "Metal5"
    if low == "Metal5":
        pad(cell, x, y, tech.METAL4, tech.METAL5, tech.VIA4)
        return
    for index in range(STACK.index(low), STACK.index(high)):
        lower, upper = STACK[index], STACK[index + 1]
        pad(cell, x, y, METALS[lower], METALS[upper], CUTS[lower])


def pad(cell, x, y, lower, upper, cut):
    """One cut with pads that meet the least metal area, long along the tracks of each metal:
    Metal1 and Metal2 across, Metal3 and above upright."""
    half_cut = tech.VIA_SIZE // 2
    draw.box(cell, cut, x - half_cut, y - half_cut, x + half_cut, y + half_cut)
    for metal in (lower, upper):
        across = metal in (tech.METAL1, tech.METAL2)
        half_x, half_y = (PAD_LONG, PAD_SHORT) if across else (PAD_SHORT, PAD_LONG)
        draw.box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def build(layout, sizes):
    """Instances in the rows of the floor plan inside one substrate ring, joined on Metal4 and Metal5.

    Each joined net has a Metal5 trunk of its own in the channel below the first row, and a Metal4
    drop from each instance's label of the net to the trunk.
    """
    top = layout.create_cell(sizes["cell"])
    instances = {entry["name"]: entry["sizes"] for entry in sizes["instances"]}
    ring_net = sizes["ring"]

    cells = {name: (build if inner["kind"] == "block" else GENERATORS[inner["kind"]])(layout, inner)
             for name, inner in instances.items()}

    # rows, top first, each left to right
    joined = sizes["joined"]
    pitch = sizes.get("pitch", TRUNK_PITCH)
    channel = (len(joined) + 1) * pitch
    placed = {}
    y = 0
    for index, row in enumerate(sizes["rows"]):
        height = max(cells[name].bbox().height() for name in row)
        x = 0
        for name in row:
            box = cells[name].bbox()
            shift = pya.Trans(pya.Point(x - box.left, y - height - box.bottom))
            top.insert(pya.CellInstArray(cells[name].cell_index(), shift))
            placed[name] = shift
            x += box.width() + INSTANCE_GAP
        y -= height + (channel + 2 * ROW_GAP if index == 0 else ROW_GAP)
    trunk_top = -max(cells[name].bbox().height() for name in sizes["rows"][0]) - ROW_GAP

    bounds = top.bbox()
    inner = pya.Box(bounds.left - RING_MARGIN, bounds.bottom - RING_MARGIN, bounds.right + RING_MARGIN,
                    bounds.top + RING_MARGIN)
    outer = ring.guard_ring(top, f"{sizes['cell']}_ring", inner, "ptap")

    # Metal4 of the instances themselves, which blocks among them carry, is kept clear by every drop
    fourth = pya.Region(top.begin_shapes_rec(draw.layer(layout, tech.METAL4))).merged()

    # every label of a joined net in each instance, under the block's name of its net
    ends = {net: [] for net in joined}
    wiring = {entry["name"]: blocks.connections(entry) for entry in sizes["instances"]}
    for name, cell in cells.items():
        for port, found in pins(cell).items():
            net = wiring[name].get(port, port)
            if net in ends:
                metal, point = found[0]
                ends[net].append((metal, point, name))

    # trunks and drops; the drops of quiet nets keep QUIET_GAP from those of other nets that run
    # beside them for more than QUIET_RUN
    quiet = set(sizes.get("quiet", []))
    drops = []
    labels = {}
    half = WIRE // 2
    # quiet nets find their drops last, so that they can move aside from the rest
    for index, net in sorted(enumerate(joined), key=lambda pair: pair[1] in quiet):
        trunk_y = trunk_top - (index + 1) * pitch
        points = []
        # a drop that may move along its label's metal moves toward the net's other labels
        spread = sorted(placed[name].trans(point).x for _, point, name in ends[net])
        toward = spread[len(spread) // 2] if spread and sizes.get("compact") else None
        for metal, point, name in ends[net]:
            foot, jog = _foot(cells[name], net, metal, point, placed[name], trunk_y, drops, fourth,
                              ring_label=net == instances[name]["ring"] and metal == "Metal1", quiet=quiet,
                              toward=toward)
            if jog is not None:
                pad(top, jog.x, jog.y, tech.METAL1, tech.METAL2, tech.VIA1)
                draw.box(top, tech.METAL2, min(jog.x, foot.x) - PAD_LONG, jog.y - PAD_SHORT,
                         max(jog.x, foot.x) + PAD_LONG, jog.y + PAD_SHORT)
                metal = "Metal2"
            points.append((metal, foot))
            drops.append((net, foot.x, min(foot.y, trunk_y), max(foot.y, trunk_y)))
        if net == ring_net:
            points.append(("Metal1", pya.Point(outer.left + ring.WIDTH // 2, trunk_y)))
        if not points or (len(points) < 2 and net not in sizes["ports"]):
            raise ValueError(f"{sizes['cell']}: net {net} has {len(points)} labelled ends to join")
        labels[net] = points[0]
        if len(points) < 2:
            continue
        xs = [point.x for _, point in points]
        left, right = min(xs) - half, max(xs) + half
        if net in sizes["ports"] and not sizes.get("compact"):
            # a port's trunk spans the channel and carries its label, so that a block above this
            # one can land a drop anywhere along it
            left, right = min(left, bounds.left), max(right, bounds.right)
            labels[net] = ("Metal5", pya.Point(left + PAD_LONG, trunk_y))
        elif net in sizes["ports"]:
            labels[net] = ("Metal5", pya.Point((left + right) // 2, trunk_y))
        draw.box(top, tech.METAL5, left, trunk_y - half, right, trunk_y + half)
        landed = []
        for metal, point in points:
            stack(top, point.x, point.y, metal)
            draw.box(top, tech.METAL4, point.x - half, min(point.y, trunk_y), point.x + half, max(point.y, trunk_y))
            # drops of one net that meet the trunk side by side share one cut, bridged on Metal4
            near = [other for other in landed if abs(point.x - other) < tech.VIA_SIZE + tech.VIA_SPACE]
            if near:
                # as wide and as tall as the pad, so that drops from both sides leave no notch
                draw.box(top, tech.METAL4, min(point.x, near[0]) - PAD_SHORT, trunk_y - PAD_LONG,
                         max(point.x, near[0]) + PAD_SHORT, trunk_y + PAD_LONG)
            else:
                pad(top, point.x, trunk_y, tech.METAL4, tech.METAL5, tech.VIA4)
                landed.append(point.x)

    # port labels in the top cell
    for net in sizes["ports"]:
        if net == ring_net:
            draw.label(top, "Metal1", net, outer.left + ring.WIDTH // 2, (outer.bottom + outer.top) // 2, half=200)
            continue
        metal, point = labels[net]
        draw.label(top, metal, net, point.x, point.y)
    return top


def _foot(cell, net, metal, point, shift, trunk_y, drops, fourth, ring_label=False, quiet=(), toward=None):
    """A point in the cell on the metal under the label at point, for the foot of a drop: clear of
    the cell's metals above the label's, which the stack passes, of the instances' Metal4 along the
    drop, and of the drops placed so far. Returns the drop's (x, y) in the block."""
    layout = cell.layout()
    under = []
    shapes = cell.begin_shapes_rec_touching(draw.layer(layout, METALS[metal]), pya.Box(point, point))
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans())
        if box.contains(point):
            under.append(box)
        shapes.next()
    if not under:
        raise ValueError(f"{cell.name}: no {metal} under the label at {point}")
    span = max(under, key=lambda box: max(box.width(), box.height()))

    # metals that the stack passes, less the piece of this net that the label stands on; a
    # TopMetal1 label needs a Metal5 pad of its own under it
    obstacles = pya.Region()
    if metal == "TopMetal1":
        obstacles += pya.Region(cell.begin_shapes_rec(draw.layer(layout, tech.METAL5)))
    elif metal != "Metal5":
        for above in STACK[STACK.index(metal) + 1:STACK.index("Metal4")]:
            obstacles += pya.Region(cell.begin_shapes_rec(draw.layer(layout, METALS[above])))
    obstacles.merge()
    if metal == "Metal2":
        # a column of this net meets its track through a Via2 on it
        cuts = pya.Region(cell.begin_shapes_rec(draw.layer(layout, tech.VIA2))) & pya.Region(span)
        obstacles -= obstacles.interacting(cuts)
    same = pya.Region(cell.begin_shapes_rec(draw.layer(layout, METALS[metal]))).merged()
    same = same.interacting(pya.Region(pya.Box(point, point).enlarged(1)))
    if metal == "Metal3":
        obstacles -= same

    clearance = PAD_SHORT + tech.METALN_SPACE + 20
    if metal == "TopMetal1":
        clearance = tech.TOPVIA1_SIZE // 2 + tech.METAL5_TOPVIA1_ENCLOSURE + tech.METALN_SPACE + 20
    gap = WIRE + tech.METALN_SPACE + 100
    step = 20
    margin = PAD_SHORT
    if metal == "TopMetal1":
        margin = tech.TOPVIA1_SIZE // 2 + tech.TOPMETAL1_TOPVIA1_ENCLOSURE
    elif metal == "Metal5":
        margin = PAD_LONG

    def clear(block):
        low_y, high_y = min(block.y, trunk_y), max(block.y, trunk_y)
        path = pya.Box(block.x - PAD_LONG - tech.METALN_SPACE, low_y - PAD_LONG - tech.METALN_SPACE,
                       block.x + PAD_LONG + tech.METALN_SPACE, high_y + PAD_LONG + tech.METALN_SPACE)
        if net in quiet:
            path = path.enlarged(QUIET_GAP - gap, 0)
        if not (fourth & pya.Region(path)).is_empty():
            return False
        for other_net, other, other_low, other_high in drops:
            beside = min(high_y, other_high) - max(low_y, other_low)
            apart = QUIET_GAP if (net in quiet or other_net in quiet) and beside > QUIET_RUN else gap
            if other_net != net and abs(block.x - other) < apart and low_y < other_high + gap and other_low < high_y + gap:
                return False
        return True

    # a ring label also offers the ring's top and bottom sides, where the drop can move across
    spans = [span]
    if ring_label:
        loop = same.bbox()
        width = min(span.width(), span.height())
        spans += [pya.Box(loop.left, loop.bottom, loop.right, loop.bottom + width),
                  pya.Box(loop.left, loop.top - width, loop.right, loop.top)]
    for side in spans:
        along_x = side.width() >= side.height()
        low, high = (side.left, side.right) if along_x else (side.bottom, side.top)
        centre = side.center()
        start = point.x if along_x else point.y
        nearest = abs
        if toward is not None and along_x and side is span:
            def nearest(offset):
                return abs(point.x + offset + shift.disp.x - toward)
        offsets = sorted(set(range(low + margin - start, high - margin - start + 1, step))
                         | {high - margin - start, 0}, key=nearest)
        for offset in offsets:
            if along_x:
                foot = pya.Point(point.x + offset, point.y if side is span else centre.y)
            else:
                foot = pya.Point(point.x if side is span else centre.x, point.y + offset)
            if not side.contains(foot):
                continue
            keep = pya.Region(pya.Box(foot, foot).enlarged(clearance))
            if not (obstacles & keep).is_empty():
                continue
            block = shift.trans(foot)
            if clear(block):
                return block, None
    if metal == "Metal1":
        jogged = _jog(cell, span, point, shift, same, clear, margin)
        if jogged is not None:
            return jogged
    raise ValueError(f"{cell.name}: no room for a drop from the label at {point}")


def _jog(cell, span, point, shift, same, clear, margin):
    """A foot on Metal2 beside a Metal1 label's column, reached by a Metal2 jog from the column,
    for a column that another net's drop already runs down. The foot stays inside the cell's
    bounds, clear of the cell's Metal2 and Metal3. Returns the drop's (x, y) and the jog's start,
    both in the block."""
    layout = cell.layout()
    bounds = cell.bbox()
    half = WIRE // 2
    second = pya.Region(cell.begin_shapes_rec(draw.layer(layout, tech.METAL2))).merged()
    third = pya.Region(cell.begin_shapes_rec(draw.layer(layout, tech.METAL3))).merged()
    first = pya.Region(cell.begin_shapes_rec(draw.layer(layout, tech.METAL1))).merged() - same
    along_x = span.width() >= span.height()
    low, high = (span.left, span.right) if along_x else (span.bottom, span.top)
    start_at = point.x if along_x else point.y
    step = 250
    starts = sorted(range(low + margin - start_at, high - margin - start_at + 1, 20), key=abs)
    shifts = sorted((value for value in range(-bounds.width(), bounds.width() + 1, step) if abs(value) >= 1000), key=abs)
    for offset in starts:
        start = pya.Point(point.x + offset, point.y) if along_x else pya.Point(point.x, point.y + offset)
        cut = pya.Box(start, start).enlarged(PAD_LONG + tech.METAL1_SPACE, PAD_SHORT + tech.METAL1_SPACE)
        if not (first & pya.Region(cut)).is_empty():
            continue
        for move in shifts:
            foot = pya.Point(start.x + move, start.y)
            if not bounds.enlarged(-PAD_LONG - tech.METALN_SPACE).contains(foot):
                continue
            wire = pya.Box(min(start.x, foot.x) - PAD_LONG, start.y - PAD_LONG, max(start.x, foot.x) + PAD_LONG,
                           start.y + PAD_LONG).enlarged(tech.METALN_SPACE)
            if not (second & pya.Region(wire)).is_empty():
                continue
            if not (third & pya.Region(pya.Box(foot, foot).enlarged(PAD_LONG + tech.METALN_SPACE))).is_empty():
                continue
            block = shift.trans(foot)
            if clear(block):
                return block, shift.trans(start)
    return None
