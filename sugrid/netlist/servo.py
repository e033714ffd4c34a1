import hdl21 as h

from .. import servo as description
from . import devices


def servo(sizes):
    """The module of a servo cell: every device with its own type and bulk net."""
    description.check(sizes)
    module = h.Module(name=sizes["cell"])
    nets = {}
    for port in sizes["ports"]:
        nets[port] = module.add(h.Port(), name=port)
    for entry in sizes["devices"]:
        for terminal in description.TERMINALS:
            net = entry[terminal]
            if net not in nets:
                nets[net] = module.add(h.Signal(), name=net)
    for entry in sizes["devices"]:
        instance = devices.mos(entry["mos"], entry)(
            d=nets[entry["d"]], g=nets[entry["g"]], s=nets[entry["s"]], b=nets[entry["b"]]
        )
        module.add(instance, name=entry["name"])
    return module
