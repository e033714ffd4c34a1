from .. import prims
from . import devices


def pseudores(sizes):
    """The module of a pseudo-resistor cell: every device of the sizes file with its own bulk."""
    prims.check_chain_entries(sizes)
    module, nets = devices.module_with_nets(sizes, "dgsb")
    for entry in sizes["devices"]:
        instance = devices.mos(sizes["mos"], entry)(
            d=nets[entry["d"]], g=nets[entry["g"]], s=nets[entry["s"]], b=nets[entry["b"]]
        )
        module.add(instance, name=entry["name"])
    return module
