import hdl21 as h
from ihp_hdl21 import primitives


def instance_names(entry):
    if entry["units"] == 1:
        return [entry["name"]]
    return [f"{entry['name']}_{index + 1}" for index in range(entry["units"])]


def hbt_array(sizes):
    """The module of an HBT array: one kit npn13G2 for every unit, substrate on the ring net."""
    module = h.Module(name=sizes["cell"])
    nets = {}
    for port in sizes["ports"]:
        nets[port] = module.add(h.Port(), name=port)
    for entry in sizes["devices"]:
        for terminal in "cbe":
            net = entry[terminal]
            if net not in nets:
                nets[net] = module.add(h.Signal(), name=net)
    substrate = nets[sizes["substrate"]]
    for entry in sizes["devices"]:
        for name in instance_names(entry):
            device = primitives.NPN13G2(Nx=1)(c=nets[entry["c"]], b=nets[entry["b"]], e=nets[entry["e"]], bn=substrate)
            module.add(device, name=name)
    return module
