import hdl21 as h

from .. import blocks


def block(sizes, generators):
    """The module of a block: one instance of each instance's own module, on the block's nets.

    A port left open gets a net of its own, named after the instance and the port.
    """
    blocks.check(sizes)
    module = h.Module(name=sizes["cell"])
    nets = {port: module.add(h.Port(), name=port) for port in sizes["ports"]}
    for entry in sizes["instances"]:
        inner = entry["sizes"]
        child = generators[inner["kind"]](inner)
        wiring = {}
        for port, net in blocks.connections(entry).items():
            if net is None:
                wiring[port] = module.add(h.Signal(), name=f"{entry['name']}_{port}")
                continue
            if net not in nets:
                nets[net] = module.add(h.Signal(), name=net)
            wiring[port] = nets[net]
        module.add(child(**wiring), name=entry["name"])
    return module
