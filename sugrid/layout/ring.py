import pya

from . import draw, tech

WIDTH = 500


def guard_ring(parent, name, inner, kind):
    """A closed tap ring around the box inner, as a cell of its own placed in parent.

    kind is "ptap" (substrate ring, pSD) or "ntap" (well ring, inside NWell).
    Returns the outer box.
    """
    layout = parent.layout()
    ring = layout.create_cell(name)
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    outer = pya.Box(left - WIDTH, bottom - WIDTH, right + WIDTH, top + WIDTH)

    sides = [
        (outer.left, outer.bottom, outer.right, bottom),
        (outer.left, top, outer.right, outer.top),
        (outer.left, outer.bottom, left, outer.top),
        (right, outer.bottom, outer.right, outer.top),
    ]
    for side in sides:
        draw.box(ring, tech.ACTIV, *side)
        draw.box(ring, tech.METAL1, *side)

    inset = tech.ACTIV_CONT_ENCLOSURE
    draw.contacts(ring, outer.left + inset, outer.right - inset, bottom - WIDTH // 2)
    draw.contacts(ring, outer.left + inset, outer.right - inset, top + WIDTH // 2)
    draw.contacts(ring, bottom + inset, top - inset, left - WIDTH // 2, vertical=True)
    draw.contacts(ring, bottom + inset, top - inset, right + WIDTH // 2, vertical=True)

    if kind == "ptap":
        grow = tech.PSD_ACTIV_ENCLOSURE
        for side_left, side_bottom, side_right, side_top in sides:
            draw.box(ring, tech.PSD, side_left - grow, side_bottom - grow, side_right + grow, side_top + grow)
    elif kind == "ntap":
        # the well covers the inside too, since the ring serves PMOS groups
        grow = tech.NWELL_NTAP_ENCLOSURE
        draw.box(ring, tech.NWELL, outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)
    else:
        raise ValueError(f"unknown guard ring kind {kind!r}")

    parent.insert(pya.CellInstArray(ring.cell_index(), pya.Trans()))
    return outer
