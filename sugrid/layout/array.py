import pya

from . import device, draw, dummies, ring, tech

GAP = 400
TRACK_PITCH = 600
TRACK_WIDTH = 300
TRACK_OFFSET = 1200
COLUMN_OFFSET = 800
COLUMN_PITCH = 900
LABEL_OFFSET = 800
RING_MARGIN = 700


def nm(micron):
    return int(round(micron * 1000))


def terminal_straps(top, terminals, low_y, high_y, inner, ring_net):
    """Metal1 from each terminal to its track; a terminal on the ring net runs on to the ring instead."""
    for net, xc, side, activ_top in terminals:
        if side == "low":
            start = 100
            end = low_y.get(net, inner.bottom - ring.WIDTH // 2)
            half = tech.METAL1_WIDTH // 2
        else:
            start = activ_top + device.GATE_CONTACT_BOTTOM
            end = high_y.get(net, inner.top + ring.WIDTH // 2)
            half = 130
        draw.box(top, tech.METAL1, xc - half, start, xc + half, end)
        if net != ring_net:
            draw.via1(top, xc, end)


def build(layout, sizes):
    """A row of matched MOS fingers in the order of the sizes file, routed on Metal2 tracks.

    Source and drain nets run on tracks below the row, gate nets on tracks above,
    a net on both sides is joined by a Metal3 column at the right, and the bulk net
    is the guard ring, which the dummies and every bulk terminal reach in Metal1.
    """
    top = layout.create_cell(sizes["cell"])
    mos = sizes["mos"]
    bulk = sizes["bulk"]
    devices = {entry["name"]: entry for entry in sizes["devices"]}
    order = sizes["order"]

    def finger_size(name):
        entry = devices[name]
        return nm(entry["w"] / entry["fingers"]), nm(entry["l"])

    x, terminals = dummies.place(top, mos, sizes["dummies"]["left"], 0, GAP, bulk)
    highest = max((activ_top for _, _, side, activ_top in terminals if side == "high"), default=0)
    for index, name in enumerate(order):
        entry = devices[name]
        width, length = finger_size(name)
        left, right, gate, activ_top, edge = device.finger(top, mos, width, length, x)
        mirrored = 2 * index >= len(order)
        left_net, right_net = (entry["d"], entry["s"]) if mirrored else (entry["s"], entry["d"])
        terminals += [(left_net, left, "low", 0), (right_net, right, "low", 0), (entry["g"], gate, "high", activ_top)]
        highest = max(highest, activ_top)
        x = edge + GAP
    x, more = dummies.place(top, mos, sizes["dummies"]["right"], x, GAP, bulk)
    terminals += more
    for _, _, side, activ_top in more:
        if side == "high":
            highest = max(highest, activ_top)
    row_right = x - GAP
    if mos == "pmos":
        # one implant over the row, since the PCells' own pSD leaves notches between fingers
        implant = top.bbox_per_layer(draw.layer(layout, tech.PSD))
        draw.box(top, tech.PSD, implant.left, implant.bottom, implant.right, implant.top)

    low_nets = track_nets(terminals, "low", bulk)
    high_nets = track_nets(terminals, "high", bulk)
    low_y = {net: -TRACK_OFFSET - index * TRACK_PITCH for index, net in enumerate(low_nets)}
    high_y = {net: highest + TRACK_OFFSET + index * TRACK_PITCH for index, net in enumerate(high_nets)}
    joined = [net for net in low_nets if net in high_y]
    column_x = {net: row_right + COLUMN_OFFSET + index * COLUMN_PITCH for index, net in enumerate(joined)}

    label_x = -LABEL_OFFSET
    track_right = max(column_x.values(), default=row_right)
    inner = pya.Box(
        label_x - RING_MARGIN,
        min(low_y.values(), default=-TRACK_OFFSET) - RING_MARGIN,
        track_right + RING_MARGIN,
        max(high_y.values(), default=highest + TRACK_OFFSET) + RING_MARGIN,
    )

    half_track = TRACK_WIDTH // 2
    for net, y in list(low_y.items()) + list(high_y.items()):
        draw.box(top, tech.METAL2, label_x - half_track, y - half_track, track_right + half_track, y + half_track)
    for net, xc in column_x.items():
        draw.box(top, tech.METAL3, xc - half_track, low_y[net], xc + half_track, high_y[net])
        draw.via2(top, xc, low_y[net])
        draw.via2(top, xc, high_y[net])

    terminal_straps(top, terminals, low_y, high_y, inner, bulk)

    kind = "ptap" if mos == "nmos" else "ntap"
    outer = ring.guard_ring(top, f"{sizes['cell']}_ring", inner, kind)

    ports = sizes["ports"]
    if bulk not in ports:
        raise ValueError(f"{sizes['cell']}: the bulk net {bulk} must be a port")
    for net in ports:
        if net in low_y or net in high_y:
            draw.label(top, "Metal2", net, label_x, low_y.get(net, high_y.get(net)))
        elif net != bulk:
            raise ValueError(f"{sizes['cell']}: port {net} is on no device")
    draw.label(top, "Metal1", bulk, outer.left + ring.WIDTH // 2, (outer.bottom + outer.top) // 2, half=200)
    return top


def track_nets(terminals, side, ring_net):
    """Nets with a terminal on this side of the row, in order of first use; the ring net takes no track."""
    nets = []
    for net, _, terminal_side, _ in terminals:
        if terminal_side == side and net != ring_net and net not in nets:
            nets.append(net)
    return nets
