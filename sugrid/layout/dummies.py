from . import device


def place(cell, mos, entries, x, gap, bulk):
    """Dummy fingers from x, every terminal on the bulk net.

    Returns the next free x and the terminals as (net, x, side, y).
    """
    terminals = []
    for entry in entries:
        width = int(round(entry["w"] / entry["fingers"] * 1000))
        length = int(round(entry["l"] * 1000))
        left, right, gate, top, edge = device.finger(cell, mos, width, length, x)
        terminals += [(bulk, left, "low", 0), (bulk, right, "low", 0), (bulk, gate, "high", top)]
        x = edge + gap
    return x, terminals
