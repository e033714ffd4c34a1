import pya

from . import device, draw, ring, tech

SEGMENT_GAP = 400
WELL_GAP = 2000
ROW_GAP = 2400
RING_MARGIN = 1200
WIRE_WIDTH = 300
TAP_HEIGHT = 300
TAP_TOP = -700
WELL_ENCLOSURE = 310
IMPLANT_OVERLAP = 180


def nm(micron):
    return int(round(micron * 1000))


def well(cell, entries, x):
    """One device at x: its segments in series, one NWell, and a tap on the source below.

    Returns the device's right well edge, the source tap's Metal1 box and the gate band's Metal1 box.
    """
    first_x = x
    strips = []
    top = 0
    gate_left = None
    for entry in entries:
        left, right, gate, activ_top, edge = device.finger(cell, "pmos", nm(entry["w"]), nm(entry["l"]), x)
        strips.append((left, right))
        top = max(top, activ_top)
        gate_left = gate if gate_left is None else gate_left
        x = edge + SEGMENT_GAP
    last_x = x - SEGMENT_GAP
    strip_half = tech.METAL1_WIDTH // 2

    # series joints between segments
    for (_, right), (left, _) in zip(strips, strips[1:]):
        draw.box(cell, tech.METAL1, right - strip_half, 100, left + strip_half, 100 + tech.METAL1_WIDTH)

    # one implant over the segments, since the PCells' own pSD leaves notches between them
    draw.box(cell, tech.PSD, first_x - IMPLANT_OVERLAP, -IMPLANT_OVERLAP - 120, last_x + IMPLANT_OVERLAP,
             top + IMPLANT_OVERLAP + 120)

    # source tap
    tap = pya.Box(first_x, TAP_TOP - TAP_HEIGHT, last_x, TAP_TOP)
    draw.box(cell, tech.ACTIV, tap.left, tap.bottom, tap.right, tap.top)
    inset = tech.ACTIV_CONT_ENCLOSURE
    draw.contacts(cell, tap.left + inset, tap.right - inset, tap.center().y)
    source = strips[0][0]
    draw.box(cell, tech.METAL1, source - strip_half, tap.center().y, source + strip_half, 100)

    # gate on drain
    drain = strips[-1][1]
    band = pya.Box(gate_left, top + device.GATE_CONTACT_BOTTOM - 50, drain + strip_half,
                   top + device.GATE_CONTACT_BOTTOM + tech.CONT_SIZE + 50)
    draw.box(cell, tech.METAL1, drain - strip_half, 100, drain + strip_half, band.top)

    well_box = pya.Box(first_x - WELL_ENCLOSURE, tap.bottom - WELL_ENCLOSURE,
                       last_x + WELL_ENCLOSURE, top + WELL_ENCLOSURE)
    draw.box(cell, tech.NWELL, well_box.left, well_box.bottom, well_box.right, well_box.top)
    return well_box.right, tap, band


def chain(layout, name, sizes, links):
    """One chain in a cell of its own, start at the left and end at the right, each end on a Metal1 bar."""
    cell = layout.create_cell(name)
    groups = {}
    for entry in sizes["devices"]:
        groups.setdefault(entry["device"], []).append(entry)
    half = WIRE_WIDTH // 2

    wires = [0]
    bands = []
    taps = []
    x = WELL_GAP // 2 + WELL_ENCLOSURE
    for device_name in links["devices"]:
        right, tap, band = well(cell, groups[device_name], x)
        taps.append(tap)
        bands.append(band)
        wires.append(right + WELL_GAP // 2)
        x = right + WELL_GAP + WELL_ENCLOSURE

    # each drain to the next source, on a wire between the wells
    bottom = min(tap.bottom for tap in taps)
    highest = max(band.top for band in bands)
    for index, tap in enumerate(taps):
        draw.box(cell, tech.METAL1, wires[index] - half, tap.bottom, tap.right, tap.top)
    for index, band in enumerate(bands):
        draw.box(cell, tech.METAL1, band.left, band.bottom, wires[index + 1] + half, band.top)
    for index in range(1, len(wires) - 1):
        draw.box(cell, tech.METAL1, wires[index] - half, taps[index].bottom, wires[index] + half, bands[index - 1].top)

    # end bars
    for wire in (wires[0], wires[-1]):
        draw.box(cell, tech.METAL1, wire - half, bottom, wire + half, highest)
    return cell, wires[0], wires[-1], bottom, highest


def build(layout, sizes):
    """Every chain as a row, top row first; the chain drawn end to start is mirrored, so each
    resistor's two rows share a Metal1 bar on each side."""
    top = layout.create_cell(sizes["cell"])
    half = WIRE_WIDTH // 2
    bars = {}
    y = 0
    for links in sizes["chains"]:
        cell, left, right, bottom, highest = chain(layout, f"{sizes['cell']}_{links['name']}", sizes, links)
        offset = y - highest
        if links["mirrored"]:
            placement = pya.Trans(2, True, left + right, offset)
            nets = (links["end"], links["start"])
        else:
            placement = pya.Trans(0, False, 0, offset)
            nets = (links["start"], links["end"])
        top.insert(pya.CellInstArray(cell.cell_index(), placement))
        for net, bar_x in zip(nets, (left, right)):
            bars.setdefault(net, []).append((bar_x, bottom + offset, highest + offset))
        y = bottom + offset - ROW_GAP

    # bars of one net joined down their column
    columns = {}
    for net, pieces in bars.items():
        if len({bar_x for bar_x, _, _ in pieces}) != 1:
            raise ValueError(f"{sizes['cell']}: the ends of net {net} are not in one column")
        bar_x = pieces[0][0]
        low = min(piece[1] for piece in pieces)
        high = max(piece[2] for piece in pieces)
        for other, other_low, other_high in columns.get(bar_x, []):
            if low <= other_high and other_low <= high:
                raise ValueError(f"{sizes['cell']}: the ends of nets {net} and {other} would share a bar")
        columns.setdefault(bar_x, []).append((net, low, high))
        draw.box(top, tech.METAL1, bar_x - half, low, bar_x + half, high)

    inner = top.bbox()
    inner = pya.Box(inner.left - RING_MARGIN, inner.bottom - RING_MARGIN,
                    inner.right + RING_MARGIN, inner.top + RING_MARGIN)
    outer = ring.guard_ring(top, f"{sizes['cell']}_ring", inner, "ptap")

    ring_net = sizes["ring"]
    for net in sizes["ports"]:
        if net == ring_net:
            continue
        if net not in bars:
            raise ValueError(f"{sizes['cell']}: port {net} is on no chain end")
        bar_x, low, high = bars[net][0]
        draw.label(top, "Metal1", net, bar_x, (low + high) // 2, half=half - 20)
    draw.label(top, "Metal1", ring_net, outer.left + ring.WIDTH // 2, (outer.bottom + outer.top) // 2, half=200)
    return top
