import hdl21 as h

from . import devices, dummies


def array(sizes):
    """The module of a matched row: its devices, its dummies, every port of the sizes file."""
    module = h.Module(name=sizes["cell"])
    nets = {}
    for port in sizes["ports"]:
        nets[port] = module.add(h.Port(), name=port)
    for entry in sizes["devices"]:
        for terminal in "dgs":
            net = entry[terminal]
            if net not in nets:
                nets[net] = module.add(h.Signal(), name=net)
    bulk = nets[sizes["bulk"]]
    for entry in sizes["devices"]:
        instance = devices.mos(sizes["mos"], entry)(
            d=nets[entry["d"]], g=nets[entry["g"]], s=nets[entry["s"]], b=bulk
        )
        module.add(instance, name=entry["name"])
    dummies.add(module, sizes["mos"], sizes, bulk)
    return module
