from .. import servo as description
from . import devices


def servo(sizes):
    """The module of a servo cell: every device with its own type and bulk net."""
    description.check(sizes)
    module, nets = devices.module_with_nets(sizes, description.TERMINALS)
    for entry in sizes["devices"]:
        instance = devices.mos(entry["mos"], entry)(
            d=nets[entry["d"]], g=nets[entry["g"]], s=nets[entry["s"]], b=nets[entry["b"]]
        )
        module.add(instance, name=entry["name"])
    return module
