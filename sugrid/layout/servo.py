import pya

from .. import servo as description
from . import array, device, draw, ring, tech

GAP = 400
WELL_GAP = 2000
WELL_ENCLOSURE = 310
IMPLANT_OVERLAP = 180
TAP_TOP = -700
# taps are tall rather than wide, to reach the least Activ area (Act.d) clear of the drain wire
TAP_HEIGHT = 450
TAP_WIDTH = 300
TRACK_PITCH = 600
TRACK_WIDTH = 300
TRACK_OFFSET = 1800
COLUMN_OFFSET = 800
COLUMN_PITCH = 900
TRACK_LENGTH = 1000
TRACK_SPACE = 1000
RING_MARGIN = 1200


def nm(micron):
    return int(round(micron * 1000))


def groups(sizes):
    """Runs of neighbours in the order that share one well (PMOS of one bulk net) or the substrate (NMOS)."""
    devices = {entry["name"]: entry for entry in sizes["devices"]}
    runs = []
    for name in sizes["order"]:
        entry = devices[name]
        key = (entry["mos"], entry["b"] if entry["mos"] == "pmos" else None)
        if runs and runs[-1][0] == key:
            runs[-1][1].append(entry)
        else:
            runs.append((key, [entry]))
    return runs


def placed_fingers(cell, mos, entries, x, terminals):
    """Every finger of the entries from x, each with its terminals; yields (entry, finger)."""
    for entry in entries:
        width, length = nm(entry["w"] / entry["fingers"]), nm(entry["l"])
        for _ in range(entry["fingers"]):
            finger = device.finger(cell, mos, width, length, x)
            left, right, gate, activ_top, edge = finger
            terminals += [(entry["s"], left, "low", 0), (entry["d"], right, "low", 0),
                          (entry["g"], gate, "high", activ_top)]
            yield entry, x, finger
            x = edge + GAP


def pmos_well(cell, entries, x, terminals):
    """PMOS devices of one bulk net in one NWell, with a tap below each finger whose source is the bulk
    net; the well of the run ties the others."""
    first_x = x
    last_x = x
    top = 0
    tapped = False
    for entry, finger_x, (left, _, _, activ_top, edge) in placed_fingers(cell, "pmos", entries, x, terminals):
        top = max(top, activ_top)
        last_x = edge
        if entry["s"] != entry["b"]:
            continue
        tapped = True
        tap_right = max(finger_x + TAP_WIDTH, left + TAP_WIDTH // 2)
        tap = pya.Box(finger_x, TAP_TOP - TAP_HEIGHT, tap_right, TAP_TOP)
        draw.box(cell, tech.ACTIV, tap.left, tap.bottom, tap.right, tap.top)
        inset = tech.ACTIV_CONT_ENCLOSURE
        draw.contacts(cell, tap.left + inset, tap.right - inset, tap.center().y)
        draw.box(cell, tech.METAL1, tap.left, tap.bottom, tap.right, tap.top)
    if not tapped:
        raise ValueError(f"the well of {', '.join(entry['name'] for entry in entries)} has no device whose source "
                         "is its bulk net, so it has no tap")

    # one implant and one well over the run, since the PCells' own pSD leaves notches between devices
    draw.box(cell, tech.PSD, first_x - IMPLANT_OVERLAP, -IMPLANT_OVERLAP - 120, last_x + IMPLANT_OVERLAP,
             top + IMPLANT_OVERLAP + 120)
    draw.box(cell, tech.NWELL, first_x - WELL_ENCLOSURE, TAP_TOP - TAP_HEIGHT - WELL_ENCLOSURE,
             last_x + WELL_ENCLOSURE, top + WELL_ENCLOSURE)
    return last_x + WELL_ENCLOSURE, top


def nmos_run(cell, entries, x, terminals):
    last_x = x
    top = 0
    for _, _, (_, _, _, activ_top, edge) in placed_fingers(cell, "nmos", entries, x, terminals):
        top = max(top, activ_top)
        last_x = edge
    return last_x, top


def build(layout, sizes):
    """Every device in one row in the order of the sizes file, source at the left, routed on Metal2 tracks.

    Source and drain nets run on tracks below the row and gate nets on tracks above, each track
    only as long as its net and sharing a row with tracks it clears. A net on both sides is joined
    by a Metal3 column right of its last terminal, and vss is the substrate ring, which every vss
    terminal reaches in Metal1.
    """
    description.check(sizes)
    top = layout.create_cell(sizes["cell"])
    ring_net = sizes["ring"]

    # devices, well by well
    terminals = []
    highest = 0
    x = 0
    right = 0
    for (mos, _), entries in groups(sizes):
        if mos == "pmos":
            start = x + (WELL_ENCLOSURE if x == 0 else WELL_GAP + WELL_ENCLOSURE)
            right, run_top = pmos_well(top, entries, start, terminals)
        else:
            start = x if x == 0 else x + WELL_GAP
            right, run_top = nmos_run(top, entries, start, terminals)
        highest = max(highest, run_top)
        x = right

    # track spans, each only as long as its net's terminals and column
    low_nets = array.track_nets(terminals, "low", ring_net)
    high_nets = array.track_nets(terminals, "high", ring_net)
    spans = {}
    for net, xc, side, _ in terminals:
        if net != ring_net:
            span = spans.setdefault((side, net), [xc, xc])
            span[0], span[1] = min(span[0], xc), max(span[1], xc)

    # columns right of each joined net's last terminal, apart from one another
    joined = [net for net in low_nets if net in high_nets]
    column_x = {}
    for net in sorted(joined, key=lambda net: max(spans[("low", net)][1], spans[("high", net)][1])):
        column = max(spans[("low", net)][1], spans[("high", net)][1]) + COLUMN_OFFSET
        while any(abs(column - other) < COLUMN_PITCH for other in column_x.values()):
            column += COLUMN_PITCH
        column_x[net] = column
        for side in ("low", "high"):
            spans[(side, net)][1] = column
    for span in spans.values():
        span[1] = max(span[1], span[0] + TRACK_LENGTH)

    quiet = sizes.get("quiet", [])
    low_y = _rows(spans, "low", low_nets, -TRACK_OFFSET, -TRACK_PITCH, quiet)
    high_y = _rows(spans, "high", high_nets, highest + TRACK_OFFSET, TRACK_PITCH, quiet)

    half_track = TRACK_WIDTH // 2
    for (side, net), (left, right) in spans.items():
        y = low_y[net] if side == "low" else high_y[net]
        draw.box(top, tech.METAL2, left - half_track, y - half_track, right + half_track, y + half_track)
    for net, column in column_x.items():
        draw.box(top, tech.METAL3, column - half_track, low_y[net], column + half_track, high_y[net])
        draw.via2(top, column, low_y[net])
        draw.via2(top, column, high_y[net])

    # ring around everything drawn so far
    inner = top.bbox()
    inner = pya.Box(inner.left - RING_MARGIN, inner.bottom - RING_MARGIN,
                    inner.right + RING_MARGIN, inner.top + RING_MARGIN)

    # terminals to their tracks, ring net to the ring
    array.terminal_straps(top, terminals, low_y, high_y, inner, ring_net)

    outer = ring.guard_ring(top, f"{sizes['cell']}_ring", inner, "ptap")

    # port labels
    for net in sizes["ports"]:
        if net == ring_net:
            continue
        if net not in low_y and net not in high_y:
            raise ValueError(f"{sizes['cell']}: port {net} is on no device terminal")
        side = "low" if net in low_y else "high"
        draw.label(top, "Metal2", net, spans[(side, net)][0], low_y.get(net, high_y.get(net)))
    draw.label(top, "Metal1", ring_net, outer.left + ring.WIDTH // 2, (outer.bottom + outer.top) // 2, half=200)
    return top


def _rows(spans, side, nets, first, step, quiet=()):
    """y of each net's track: the row nearest the devices where its span clears every other.

    Quiet nets are placed first, and no other track runs beside them in the next row, so that
    their coupling is to tracks two rows away at least.
    """
    placed = []
    found = {}
    for net in [net for net in nets if net in quiet] + [net for net in nets if net not in quiet]:
        left, right = spans[(side, net)]
        index = 0
        while any(abs(row - index) <= (1 if net in quiet or other in quiet else 0)
                  and left < other_right + TRACK_SPACE and other_left < right + TRACK_SPACE
                  for row, other, other_left, other_right in placed):
            index += 1
        placed.append((index, net, left, right))
        found[net] = first + index * step
    return found

