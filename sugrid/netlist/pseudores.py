import hdl21 as h

from . import devices


def pseudores(sizes):
    """The module of a pseudo-resistor cell: every device of the sizes file with its own bulk."""
    module = h.Module(name=sizes["cell"])
    nets = {}
    for port in sizes["ports"]:
        nets[port] = module.add(h.Port(), name=port)
    for entry in sizes["devices"]:
        for terminal in "dgsb":
            net = entry[terminal]
            if net not in nets:
                nets[net] = module.add(h.Signal(), name=net)
    for entry in sizes["devices"]:
        instance = devices.mos(sizes["mos"], entry)(
            d=nets[entry["d"]], g=nets[entry["g"]], s=nets[entry["s"]], b=nets[entry["b"]]
        )
        module.add(instance, name=entry["name"])
    return module
