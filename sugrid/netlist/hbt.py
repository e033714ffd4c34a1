from ihp_hdl21 import primitives

from . import devices


def instance_names(entry):
    if entry["units"] == 1:
        return [entry["name"]]
    return [f"{entry['name']}_{index + 1}" for index in range(entry["units"])]


def hbt_array(sizes):
    """The module of an HBT array: one kit npn13G2 for every unit, substrate on the ring net."""
    module, nets = devices.module_with_nets(sizes, "cbe")
    substrate = nets[sizes["substrate"]]
    for entry in sizes["devices"]:
        for name in instance_names(entry):
            device = primitives.NPN13G2(Nx=1)(c=nets[entry["c"]], b=nets[entry["b"]], e=nets[entry["e"]], bn=substrate)
            module.add(device, name=name)
    return module
