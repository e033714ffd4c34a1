import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import primitives

KIT_DEVICES = {"nmos": primitives.LV_NMOS, "pmos": primitives.LV_PMOS}


def mos(kind, entry):
    """A kit LV MOS with the total width, length and finger count of a sizes entry."""
    return KIT_DEVICES[kind](w=entry["w"] * µ, l=entry["l"] * µ, ng=entry["fingers"])


def module_with_nets(sizes, terminals):
    """A module named after the cell, with its ports and a signal for every other net on the given terminals."""
    module = h.Module(name=sizes["cell"])
    nets = {}
    for port in sizes["ports"]:
        nets[port] = module.add(h.Port(), name=port)
    for entry in sizes["devices"]:
        for terminal in terminals:
            net = entry[terminal]
            if net not in nets:
                nets[net] = module.add(h.Signal(), name=net)
    return module, nets
