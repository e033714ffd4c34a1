import pya

from . import draw, tech

GATE_CONTACT_BOTTOM = 250
GATE_PAD_TOP = 500


def micron(nm):
    return f"{nm / 1000:g}u"


def finger(cell, mos, width, length, x):
    """One single-finger kit MOS at x, its gate contacted above the diffusion.

    width and length are in nm. Returns the terminals as
    (left strip centre, right strip centre, gate centre, diffusion top, right edge).
    """
    layout = cell.layout()
    device = layout.create_cell(mos, "SG13_dev", {"w": micron(width), "l": micron(length), "ng": 1})
    if device is None:
        raise RuntimeError(f"the kit library has no PCell {mos!r}")
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(pya.Point(x, 0))))

    strips = sorted(
        shape.box for shape in device.each_shape(draw.layer(layout, tech.METAL1)) if shape.is_box()
    )
    activ = device.bbox_per_layer(draw.layer(layout, tech.ACTIV))
    gate = device.bbox_per_layer(draw.layer(layout, tech.GATPOLY))
    left_strip = x + strips[0].center().x
    right_strip = x + strips[-1].center().x
    gate_left = x + gate.left
    gate_right = x + gate.right
    gate_centre = (gate_left + gate_right) // 2
    top = activ.top

    pad_half = max(gate_right - gate_left, 300) // 2
    # a pad wider than the gate starts clear of the diffusion (Gat.d) and meets the gate's own end cap
    pad_bottom = top if 2 * pad_half <= gate_right - gate_left else top + tech.GATPOLY_ACTIV_SPACE + 30
    draw.box(cell, tech.GATPOLY, gate_centre - pad_half, pad_bottom, gate_centre + pad_half, top + GATE_PAD_TOP)
    contact_y = top + GATE_CONTACT_BOTTOM + tech.CONT_SIZE // 2
    inset = tech.POLY_CONT_ENCLOSURE
    draw.contacts(cell, gate_centre - pad_half + inset, gate_centre + pad_half - inset, contact_y)
    metal_half = max(pad_half - 20, 130)
    draw.box(
        cell,
        tech.METAL1,
        gate_centre - metal_half,
        contact_y - tech.CONT_SIZE // 2 - tech.METAL_ENDCAP,
        gate_centre + metal_half,
        contact_y + tech.CONT_SIZE // 2 + tech.METAL_ENDCAP,
    )
    return left_strip, right_strip, gate_centre, top, x + activ.right
