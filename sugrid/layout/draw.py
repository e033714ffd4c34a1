import pya

from . import tech


def snap(value):
    return int(round(value / tech.GRID)) * tech.GRID


def layer(layout, spec):
    return layout.layer(spec[0], spec[1])


def box(cell, spec, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layer(layout, spec)).insert(
        pya.Box(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
    )


def via_pad(cell, x, y, lower, upper, cut):
    """One cut between two metals, with a square pad on each."""
    half_cut = tech.VIA_SIZE // 2
    half_pad = half_cut + tech.METAL_ENDCAP + 10
    box(cell, cut, x - half_cut, y - half_cut, x + half_cut, y + half_cut)
    box(cell, lower, x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    box(cell, upper, x - half_pad, y - half_pad, x + half_pad, y + half_pad)


def via1(cell, x, y):
    via_pad(cell, x, y, tech.METAL1, tech.METAL2, tech.VIA1)


def via2(cell, x, y):
    via_pad(cell, x, y, tech.METAL2, tech.METAL3, tech.VIA2)


def contacts(cell, start, end, across, vertical=False):
    """Contacts spread evenly from start to end along a line at across, horizontal unless vertical."""
    pitch = tech.CONT_SIZE + tech.CONT_SPACE
    count = max(1, (end - start - tech.CONT_SIZE) // pitch + 1)
    used = (count - 1) * pitch + tech.CONT_SIZE
    first = start + snap((end - start - used) / 2)
    half = tech.CONT_SIZE // 2
    for index in range(count):
        along = first + index * pitch
        if vertical:
            box(cell, tech.CONT, across - half, along, across + half, along + tech.CONT_SIZE)
        else:
            box(cell, tech.CONT, along, across - half, along + tech.CONT_SIZE, across + half)


def label(cell, metal, text, x, y, half=150):
    """A port: text and pin shape on the given metal, over its drawing."""
    drawing, pin, text_layer = tech.PIN_LAYERS[metal]
    layout = cell.layout()
    box(cell, pin, x - half, y - half, x + half, y + half)
    cell.shapes(layer(layout, text_layer)).insert(pya.Text(text, pya.Trans(pya.Point(snap(x), snap(y)))))
