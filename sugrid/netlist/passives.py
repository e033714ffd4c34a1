import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import primitives

from . import devices

RESISTORS = {"rsil": primitives.RSIL, "rppd": primitives.RPPD}


def mim_row(sizes):
    """Every unit of every capacitor and every dummy as its own cap_cmim, top plate first."""
    module, nets = devices.module_with_nets(sizes, ("top", "bottom"))
    dummies = sizes["dummies"]["left"] + sizes["dummies"]["right"]
    for entry in sizes["devices"] + dummies:
        for net in (entry["top"], entry["bottom"]):
            if net not in nets:
                nets[net] = module.add(h.Signal(), name=net)
        for unit in range(entry["units"]):
            capacitor = primitives.CAP_CMIM(w=entry["w"] * µ, l=entry["l"] * µ)
            name = entry["name"] if entry["units"] == 1 else f"{entry['name']}_{unit + 1}"
            module.add(capacitor(p=nets[entry["top"]], n=nets[entry["bottom"]]), name=name)
    return module


def res_serpentine(sizes):
    """The segments in series, each a kit resistor with its bulk on the ring's net."""
    module, nets = devices.module_with_nets(sizes, ("plus", "minus", "bulk"))
    kind = RESISTORS[sizes["type"]]
    for entry in sizes["devices"]:
        resistor = kind(w=entry["w"] * µ, l=entry["l"] * µ)
        module.add(resistor(p=nets[entry["plus"]], n=nets[entry["minus"]], b=nets[entry["bulk"]]), name=entry["name"])
    return module
