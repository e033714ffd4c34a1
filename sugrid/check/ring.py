import klayout.db as db

from . import extract, layers

CONTACT_GAP = 0.5
SEARCH_SCALE = 2


def _box(polygon, dbu):
    box = polygon.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def _smallest(found):
    return min(found, key=lambda pair: pair[0].bbox().area())


def largest_gap(contacts, band, devices):
    """Largest clearance (in dbu) between neighbouring contacts along the band, or None without a loop.

    The contacts are grown inside the band until they close a loop around the devices. Coordinates
    are doubled first so that a growth of s closes every gap of up to s exactly. Where two contacts
    are offset in both directions, as at a corner, their gap is the larger of the two clearances.
    """
    scale = db.ICplxTrans(SEARCH_SCALE)
    contacts = contacts.transformed(scale)
    band = band.transformed(scale)
    devices = devices.transformed(scale)

    def closed(growth):
        return bool(extract.loops(contacts.sized(growth) & band, devices))

    high = max(band.bbox().width(), band.bbox().height())
    if contacts.is_empty() or not closed(high):
        return None
    low = -1
    while high - low > 1:
        middle = (low + high) // 2
        if closed(middle):
            high = middle
        else:
            low = middle
    return max(high, 0)


def check(extraction, sizes, devices, result):
    """Diffusion, contact and metal closure of the ring around devices, and its tie to the ring net."""
    net = sizes["ring"]
    dbu = extraction.dbu
    if devices.is_empty():
        result("ring", net, False, "no devices found to enclose")
        return

    # diffusion, either tap kind
    found = {kind: extract.loops(extraction.taps(kind), devices) for kind in ("ptap", "ntap")}
    candidates = [(polygon, kind) for kind, loops in found.items() for polygon, _ in loops]
    if candidates:
        band, kind = min(candidates, key=lambda pair: pair[0].bbox().area())
        result("ring.diffusion", net, True, f"{kind} loop {_box(band, dbu)} around the devices")
        taps = extraction.taps(kind)
    else:
        band = None
        taps = extraction.taps("ptap") + extraction.taps("ntap")
        result("ring.diffusion", net, False, f"no closed ptap or ntap loop around the devices ({taps.count()} tap shapes)")

    # contact
    if band is None:
        result("ring.contact", net, False, "not measured, since the diffusion has no loop")
    else:
        band_region = db.Region(band)
        contacts = extraction.regions[layers.CONT].inside(band_region)
        gap = largest_gap(contacts, band_region, devices)
        if gap is None:
            result("ring.contact", net, False, f"{contacts.count()} contacts do not close a loop along the ring")
        else:
            passed = gap * dbu <= CONTACT_GAP + 1e-9
            result("ring.contact", net, passed,
                   f"largest gap {gap * dbu:.3f} um (tolerance {CONTACT_GAP} um), {contacts.count()} contacts")

    # metal
    metal = extraction.regions[layers.METAL1]
    near = taps if band is None else db.Region(band)
    ring_metal = metal.merged().interacting(near)
    metal_loops = extract.loops(ring_metal, devices)
    if metal_loops:
        polygon, _ = _smallest(metal_loops)
        pieces = [polygon]
        result("ring.metal", net, True, f"Metal1 loop {_box(polygon, dbu)} around the devices")
    else:
        pieces = list(ring_metal.each())
        result("ring.metal", net, False, f"no closed Metal1 loop around the devices ({len(pieces)} pieces on the taps)")

    # tie
    if not pieces:
        result("ring.tie", net, False, "no Metal1 on the taps to tie")
        return
    # through metal and vias only, so that a tie through diffusion or poly does not count
    nets = {extraction.metal.net(layers.METAL1, extract.inside_point(piece)) for piece in pieces}
    names = sorted(str(found) for found in nets)
    if all(found is not None and found.labels == {net} for found in nets):
        result("ring.tie", net, True, f"ring metal reaches the label {net}")
    else:
        result("ring.tie", net, False, f"ring metal is on {', '.join(names)}, not on label {net} alone")
