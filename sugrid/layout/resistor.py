import pya

from . import draw, ring, tech

LEAD = 1000
PAD = 500
RING_MARGIN = 1000


def nm(micron):
    return int(round(micron * 1000))


def build(layout, sizes):
    """The kit's resistor PCell with its segments in series, each end led out to a Metal2 pad."""
    top = layout.create_cell(sizes["cell"])
    devices = sizes["devices"]
    first = devices[0]
    if any((entry["w"], entry["l"]) != (first["w"], first["l"]) for entry in devices):
        raise ValueError(f"{sizes['cell']}: every segment of a serpentine must have one size")
    width, length = nm(first["w"]), nm(first["l"])
    pitch = width + nm(sizes["segment_gap"])
    parameters = {
        "w": f"{width / 1000:g}u",
        "l": f"{length / 1000:g}u",
        "NumberOfSegments": len(devices),
        "SegmentConnection": "Serial",
        "SegmentSpacing": f"{pitch / 1000:g}u",
    }
    pcell = layout.create_cell(sizes["type"], "SG13_dev", parameters)
    if pcell is None:
        raise RuntimeError(f"the kit library has no PCell {sizes['type']!r}")
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))

    heads = [shape.box for shape in pcell.each_shape(draw.layer(layout, (8, 2))) if shape.is_box()]

    def head(segment, at_top):
        centre = segment * pitch + width // 2
        for box in heads:
            if box.left < centre < box.right and (box.bottom > length) == at_top:
                return box
        raise RuntimeError(f"{sizes['cell']}: no head found on segment {segment}")

    last = len(devices) - 1
    free_top = last % 2 == 0
    ends = [(devices[0]["plus"], head(0, False), False), (devices[-1]["minus"], head(last, free_top), free_top)]

    half_via = tech.VIA_SIZE // 2
    for net, box, upward in ends:
        centre = box.center().x
        pad_y = box.top + LEAD if upward else box.bottom - LEAD
        half = box.width() // 2
        draw.box(top, tech.METAL1, centre - half, box.center().y, centre + half, pad_y + (PAD // 2 if upward else -PAD // 2))
        draw.box(top, tech.VIA1, centre - half_via, pad_y - half_via, centre + half_via, pad_y + half_via)
        draw.box(top, tech.METAL2, centre - PAD // 2, pad_y - PAD // 2, centre + PAD // 2, pad_y + PAD // 2)
        if net != sizes["ring"]:
            draw.label(top, "Metal2", net, centre, pad_y)

    bounds = top.bbox()
    inner = pya.Box(bounds.left - RING_MARGIN, bounds.bottom - RING_MARGIN, bounds.right + RING_MARGIN,
                    bounds.top + RING_MARGIN)
    outer = ring.guard_ring(top, f"{sizes['cell']}_ring", inner, "ptap")

    # an end on the ring net runs on to the ring in Metal1
    for net, box, upward in ends:
        if net == sizes["ring"]:
            half = box.width() // 2
            end = inner.top + ring.WIDTH // 2 if upward else inner.bottom - ring.WIDTH // 2
            draw.box(top, tech.METAL1, box.center().x - half, box.center().y, box.center().x + half, end)
    draw.label(top, "Metal1", sizes["ring"], outer.left + ring.WIDTH // 2, (outer.bottom + outer.top) // 2, half=200)

    labelled = {net for net, _, _ in ends} | {sizes["ring"]}
    missing = [port for port in sizes["ports"] if port not in labelled]
    if missing:
        raise ValueError(f"{sizes['cell']}: ports {missing} are not at an end of the serpentine")
    return top
