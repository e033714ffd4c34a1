import pya

from .. import prims
from . import device, draw, ring, tech

SEGMENT_GAP = 400
WELL_GAP = 2000
ROW_GAP = 2400
RING_MARGIN = 1200
WIRE_WIDTH = 300
LINK_HEIGHT = 300
LINK_TOP = -700
TAP_HEIGHT = 300
TAP_TOP = -1400
WELL_ENCLOSURE = 310
IMPLANT_OVERLAP = 180
WELL_BAR_OFFSET = 700


def nm(micron):
    return int(round(micron * 1000))


def device_segments(cell, entries, x):
    """One device at x: its segments in series, an ntap below them and a source link above the tap.

    Returns the box that its part of the NWell must cover, the source link's box, the tap's box and
    the gate band's Metal1 box.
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

    # ntap on the well net, apart from the source
    tap = pya.Box(first_x, TAP_TOP - TAP_HEIGHT, last_x, TAP_TOP)
    draw.box(cell, tech.ACTIV, tap.left, tap.bottom, tap.right, tap.top)
    inset = tech.ACTIV_CONT_ENCLOSURE
    draw.contacts(cell, tap.left + inset, tap.right - inset, tap.center().y)

    # source down to its link
    link = pya.Box(first_x, LINK_TOP - LINK_HEIGHT, last_x, LINK_TOP)
    source = strips[0][0]
    draw.box(cell, tech.METAL1, source - strip_half, link.center().y, source + strip_half, 100)

    # gate on drain
    drain = strips[-1][1]
    band = pya.Box(gate_left, top + device.GATE_CONTACT_BOTTOM - 50, drain + strip_half,
                   top + device.GATE_CONTACT_BOTTOM + tech.CONT_SIZE + 50)
    draw.box(cell, tech.METAL1, drain - strip_half, 100, drain + strip_half, band.top)

    cover = pya.Box(first_x - WELL_ENCLOSURE, tap.bottom - WELL_ENCLOSURE, last_x + WELL_ENCLOSURE, top + WELL_ENCLOSURE)
    return cover, link, tap, band


def chain(layout, name, sizes, links):
    """One chain in a cell of its own, start at the left and end at the right, each end on a Metal1 bar.

    Every device lies in one NWell whose taps are joined on a Metal1 bus to the bar of the well net:
    an end bar, or a bar of its own beyond the start (beyond the end for a mirrored chain, so that
    it lands beyond the start once placed). Returns the cell, the x of both end bars, the bottom of
    each, their common top and the well bar as (x, bottom, top), or None where the well is an end.
    """
    cell = layout.create_cell(name)
    groups = {}
    for entry in sizes["devices"]:
        groups.setdefault(entry["device"], []).append(entry)
    half = WIRE_WIDTH // 2

    wires = [0]
    covers, source_links, taps, bands = [], [], [], []
    x = WELL_GAP // 2 + WELL_ENCLOSURE
    for device_name in links["devices"]:
        cover, link, tap, band = device_segments(cell, groups[device_name], x)
        covers.append(cover)
        source_links.append(link)
        taps.append(tap)
        bands.append(band)
        wires.append(cover.right + WELL_GAP // 2)
        x = cover.right + WELL_GAP + WELL_ENCLOSURE

    # each drain to the next source, on a wire between the devices
    highest = max(band.top for band in bands)
    for index, link in enumerate(source_links):
        draw.box(cell, tech.METAL1, wires[index] - half, link.bottom, link.right, link.top)
    for index, band in enumerate(bands):
        draw.box(cell, tech.METAL1, band.left, band.bottom, wires[index + 1] + half, band.top)
    for index in range(1, len(wires) - 1):
        draw.box(cell, tech.METAL1, wires[index] - half, source_links[index].bottom,
                 wires[index] + half, bands[index - 1].top)

    # one well, its taps on a bus to the bar of the well net
    bus_bottom = min(tap.bottom for tap in taps)
    bus_top = max(tap.top for tap in taps)
    if links["well"] == links["start"]:
        well_x = wires[0]
    elif links["well"] == links["end"]:
        well_x = wires[-1]
    elif links["mirrored"]:
        well_x = wires[-1] + WELL_BAR_OFFSET
    else:
        well_x = wires[0] - WELL_BAR_OFFSET
    if well_x in (wires[0], wires[-1]):
        draw.box(cell, tech.METAL1, min(well_x - half, taps[0].left), bus_bottom,
                 max(well_x + half, taps[-1].right), bus_top)
    else:
        # on Metal2 past the end bar, whose column joins the rows on Metal1
        draw.box(cell, tech.METAL1, taps[0].left, bus_bottom, taps[-1].right, bus_top)
        near = taps[0].left + half if well_x < wires[0] else taps[-1].right - half
        middle = (bus_bottom + bus_top) // 2
        draw.via1(cell, near, middle)
        draw.via1(cell, well_x, middle)
        draw.box(cell, tech.METAL2, min(near, well_x) - half, bus_bottom, max(near, well_x) + half, bus_top)
        draw.box(cell, tech.METAL1, well_x - half, bus_bottom, well_x + half, bus_top)
    draw.box(cell, tech.NWELL, covers[0].left, min(cover.bottom for cover in covers),
             covers[-1].right, max(cover.top for cover in covers))

    # end bars, above the bus unless on the well net
    link_bottom = min(link.bottom for link in source_links)
    bottoms = []
    for wire in (wires[0], wires[-1]):
        bottom = bus_bottom if wire == well_x else link_bottom
        draw.box(cell, tech.METAL1, wire - half, bottom, wire + half, highest)
        bottoms.append(bottom)
    well_bar = None if well_x in (wires[0], wires[-1]) else (well_x, bus_bottom, bus_top)
    return cell, wires[0], wires[-1], bottoms, highest, well_bar


def build(layout, sizes):
    """Every chain as a row, top row first; the chain drawn end to start is mirrored, so each
    resistor's two rows share a Metal1 bar on each side."""
    prims.check_chain_entries(sizes)
    top = layout.create_cell(sizes["cell"])
    half = WIRE_WIDTH // 2
    bars = {}
    y = 0
    for links in sizes["chains"]:
        cell, left, right, bottoms, highest, well_bar = chain(layout, f"{sizes['cell']}_{links['name']}", sizes, links)
        extent = cell.bbox()
        offset = y - extent.top
        if links["mirrored"]:
            placement = pya.Trans(2, True, left + right, offset)
            ends = zip((links["end"], links["start"]), (left, right), bottoms[::-1])
        else:
            placement = pya.Trans(0, False, 0, offset)
            ends = zip((links["start"], links["end"]), (left, right), bottoms)
        top.insert(pya.CellInstArray(cell.cell_index(), placement))
        for net, bar_x, bottom in ends:
            bars.setdefault(net, []).append((bar_x, bottom + offset, highest + offset))
        if well_bar is not None:
            bar_x, low, high = well_bar
            if links["mirrored"]:
                bar_x = left + right - bar_x
            bars.setdefault(links["well"], []).append((bar_x, low + offset, high + offset))
        y = extent.bottom + offset - ROW_GAP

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
