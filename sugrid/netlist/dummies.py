from . import devices


def add(module, kind, sizes, net):
    """The dummy fingers of both ends, every terminal on the bulk net."""
    for side in ("left", "right"):
        for entry in sizes["dummies"][side]:
            instance = devices.mos(kind, entry)(d=net, g=net, s=net, b=net)
            module.add(instance, name=entry["name"])
