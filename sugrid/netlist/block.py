import hdl21 as h

from .. import blocks


def block(sizes, generators):
    """The module of a block: one instance of each instance's own module, on the block's nets."""
    blocks.check(sizes)
    module = h.Module(name=sizes["cell"])
    nets = {port: module.add(h.Port(), name=port) for port in sizes["ports"]}
    for entry in sizes["instances"]:
        inner = entry["sizes"]
        child = generators[inner["kind"]](inner)
        for net in inner["ports"]:
            if net not in nets:
                nets[net] = module.add(h.Signal(), name=net)
        instance = child(**{port: nets[port] for port in inner["ports"]})
        module.add(instance, name=entry["name"])
    return module
