import pya

from . import draw, ring, tech

PLATE_GAP = 800
BUS_CLEARANCE = 1700
BUS_SPACE = 2000
BOTTOM_STRAP = 1000
BOTTOM_BUS = 1000
BUS_OVERHANG = 1000
DUMMY_SKIRT = 2600
STACK_PAD = 400
RING_MARGIN = 1000


def nm(micron):
    return int(round(micron * 1000))


def via_stack(cell, x, y):
    """Metal1 up to Metal5 at one point, every pad large enough for the minimum metal area."""
    half_cut = tech.VIA_SIZE // 2
    half_pad = STACK_PAD // 2
    metals = [tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5]
    for metal in metals:
        draw.box(cell, metal, x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    for cut in (tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4):
        draw.box(cell, cut, x - half_cut, y - half_cut, x + half_cut, y + half_cut)


def top_vias(cell, left, bottom, right, top):
    """TopVia1 cuts spread over a box that Metal5 and TopMetal1 both cover with their enclosures."""
    size = tech.TOPVIA1_SIZE
    pitch = size + tech.TOPVIA1_SPACE
    inset = tech.TOPMETAL1_TOPVIA1_ENCLOSURE
    columns = max(1, (right - left - 2 * inset - size) // pitch + 1)
    rows = max(1, (top - bottom - 2 * inset - size) // pitch + 1)
    x0 = (left + right) // 2 - ((columns - 1) * pitch + size) // 2
    y0 = (bottom + top) // 2 - ((rows - 1) * pitch + size) // 2
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            draw.box(cell, tech.TOPVIA1, x, y, x + size, y + size)


def build(layout, sizes):
    """Square cmim units on one row, the first capacitor wired above the row and the second below.

    Each capacitor has its top plate on a TopMetal1 bus and its bottom plate on a
    Metal5 bus further out. Dummy units have both plates tied to the ring net through
    a Metal5 skirt below the row and a via stack down to the ring's Metal1.
    """
    top = layout.create_cell(sizes["cell"])
    devices = {entry["name"]: entry for entry in sizes["devices"]}
    names = [entry["name"] for entry in sizes["devices"]]
    dummies = sizes["dummies"]
    ring_net = sizes["ring"]

    units = [(entry, "dummy") for entry in dummies["left"]]
    units += [(devices[name], "up" if name == names[0] else "down") for name in sizes["order"]]
    units += [(entry, "dummy") for entry in dummies["right"]]

    pcells = {}
    plate = tech.MIM_METAL5_ENCLOSURE
    x = 0
    placed = []
    for entry, role in units:
        width, length = nm(entry["w"]), nm(entry["l"])
        key = (width, length)
        if key not in pcells:
            pcell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u"})
            if pcell is None:
                raise RuntimeError("the kit library has no PCell 'cmim'")
            pcells[key] = pcell
        pcell = pcells[key]
        top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(pya.Point(x, 0))))
        plate_box = pcell.bbox_per_layer(draw.layer(layout, tech.TOPMETAL1)).moved(x, 0)
        placed.append((entry, role, x, width, length, plate_box))
        x += width + 2 * plate + PLATE_GAP

    height = max(length for *_, length, _ in placed)
    strap = tech.TOPMETAL1_WIDTH
    top_bus = {"up": height + BUS_CLEARANCE, "down": -BUS_CLEARANCE - strap}
    bottom_bus = {"up": top_bus["up"] + strap + BUS_SPACE, "down": top_bus["down"] - BUS_SPACE - BOTTOM_BUS}
    spans = {}

    # straps sit on the outer side of each half of the row, so the row is mirror-symmetric
    active = [item for item in placed if item[1] != "dummy"]
    for position, (entry, role, left, width, length, plate_box) in enumerate(active):
        if 2 * position < len(active):
            strap_left = plate_box.right - strap
            bottom_left = left - plate
        else:
            strap_left = plate_box.left
            bottom_left = left + width + plate - BOTTOM_STRAP
        if role == "up":
            draw.box(top, tech.TOPMETAL1, strap_left, plate_box.center().y, strap_left + strap, top_bus["up"] + strap)
            draw.box(top, tech.METAL5, bottom_left, length + plate, bottom_left + BOTTOM_STRAP,
                     bottom_bus["up"] + BOTTOM_BUS)
        else:
            draw.box(top, tech.TOPMETAL1, strap_left, top_bus["down"], strap_left + strap, plate_box.center().y)
            draw.box(top, tech.METAL5, bottom_left, bottom_bus["down"], bottom_left + BOTTOM_STRAP, -plate)
        for net, low, high in ((entry["top"], strap_left, strap_left + strap),
                               (entry["bottom"], bottom_left, bottom_left + BOTTOM_STRAP)):
            span = spans.setdefault((net, role), [low, high])
            span[0], span[1] = min(span[0], low), max(span[1], high)

    # every bus spans the whole row, so both capacitors see the same bus crossings and bus length
    low = min(span[0] for span in spans.values()) - BUS_OVERHANG
    high = max(span[1] for span in spans.values()) + BUS_OVERHANG
    labels = []
    for net, role in spans:
        is_top = any(entry["top"] == net for entry in devices.values())
        if is_top:
            y = top_bus[role]
            draw.box(top, tech.TOPMETAL1, low, y, high, y + strap)
            labels.append(("TopMetal1", net, low + strap // 2, y + strap // 2))
        else:
            y = bottom_bus[role]
            draw.box(top, tech.METAL5, low, y, high, y + BOTTOM_BUS)
            labels.append(("Metal5", net, low + BOTTOM_STRAP // 2, y + BOTTOM_BUS // 2))

    # dummy ties
    stacks = []
    for group in (dummies["left"], dummies["right"]):
        members = [item for item in placed if item[0] in group]
        if not members:
            continue
        low = min(left - plate for _, _, left, *_ in members)
        high = max(left + width + plate for _, _, left, width, *_ in members)
        draw.box(top, tech.METAL5, low, -plate - DUMMY_SKIRT, high, -plate)
        via_y = -plate - DUMMY_SKIRT // 2
        for entry, role, left, width, length, plate_box in members:
            strap_left = plate_box.left if group is dummies["left"] else plate_box.right - strap
            draw.box(top, tech.TOPMETAL1, strap_left, -plate - DUMMY_SKIRT + tech.METAL5_TOPVIA1_ENCLOSURE,
                     strap_left + strap, plate_box.center().y)
            top_vias(top, strap_left, via_y - strap // 2, strap_left + strap, via_y + strap // 2)
        stack_x = low + STACK_PAD if group is dummies["left"] else high - STACK_PAD
        stack_y = -plate - DUMMY_SKIRT + STACK_PAD
        via_stack(top, stack_x, stack_y)
        stacks.append((stack_x, stack_y, group is dummies["left"]))

    bounds = top.bbox()
    inner = pya.Box(bounds.left - RING_MARGIN, bounds.bottom - RING_MARGIN, bounds.right + RING_MARGIN,
                    bounds.top + RING_MARGIN)
    for stack_x, stack_y, on_left in stacks:
        half = STACK_PAD // 2
        if on_left:
            draw.box(top, tech.METAL1, inner.left, stack_y - half, stack_x + half, stack_y + half)
        else:
            draw.box(top, tech.METAL1, stack_x - half, stack_y - half, inner.right, stack_y + half)
    outer = ring.guard_ring(top, f"{sizes['cell']}_ring", inner, "ptap")

    labelled = {net for _, net, _, _ in labels}
    for metal, net, label_x, label_y in labels:
        draw.label(top, metal, net, label_x, label_y)
    for net in sizes["ports"]:
        if net not in labelled and net != ring_net:
            raise ValueError(f"{sizes['cell']}: port {net} is on no capacitor")
    draw.label(top, "Metal1", ring_net, outer.left + ring.WIDTH // 2, (outer.bottom + outer.top) // 2, half=200)
    return top
