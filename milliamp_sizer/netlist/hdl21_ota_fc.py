# Hdl21 generator of ota_fc

import json
import sys

import hdl21 as h
from vlsirtools.netlist.spice import SpiceNetlister

PORTS = ("VDD", "VSS", "INP", "INN", "OUT")


def build(sizing, cells):
    """Build the ota_fc module, which places its cells and nothing else.

    cells lists each cell's subcircuit, instance, title and ports with the block's nets on them, in order.
    """
    module = h.Module(name=sizing["block"])
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = module.add(h.Port(name=name) if name in PORTS else h.Signal(name=name))
        return nets[name]

    for name in PORTS:
        net(name)

    # Place each cell on the block's nets; the netlister adds the x of the instance name
    for cell in cells:
        external = h.ExternalModule(name=cell["name"], desc=cell["title"],
                                    port_list=[h.Inout(name=port) for port in cell["ports"]], paramtype=h.HasNoParams)
        instance = external()(**{port: net(node) for port, node in cell["ports"].items()})
        module.add(instance, name=cell["instance"][1:])
    return module


def main():
    sizing = json.loads(open(sys.argv[1]).read())
    cells = json.loads(sys.argv[2])
    SpiceNetlister(dest=sys.stdout).write_package(h.to_proto(build(sizing, cells)))


if __name__ == "__main__":
    main()
