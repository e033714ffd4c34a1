from . import devices, dummies


def array(sizes):
    """The module of a matched row: its devices, its dummies, every port of the sizes file."""
    module, nets = devices.module_with_nets(sizes, "dgs")
    bulk = nets[sizes["bulk"]]
    for entry in sizes["devices"]:
        instance = devices.mos(sizes["mos"], entry)(
            d=nets[entry["d"]], g=nets[entry["g"]], s=nets[entry["s"]], b=bulk
        )
        module.add(instance, name=entry["name"])
    dummies.add(module, sizes["mos"], sizes, bulk)
    return module
