# Hdl21 generator of ota_fc

import json
import sys

import hdl21 as h
import sky130_hdl21 as sky
from vlsirtools.netlist.spice import SpiceNetlister

PORTS = ("VDD", "VSS", "INP", "INN", "OUT")
PAIR_PORTS = ("INP", "INN", "D1", "D2", "TAIL", "VSS")
NFOLD_PORTS = ("F1", "F2", "X", "OUT", "VBN", "VBN2", "VSS")
PLOAD_PORTS = ("TAIL", "VP", "X", "OUT", "VBP2", "VDD", "VSS")
STRIP_UM = 0.29
KIT_SQUARES_UM = 0.14

# Drain, gate, source and body of every bias and start-up device
TERMINALS = {
    "MB1": ("VN", "VN", "VSS", "VSS"),
    "MB2": ("VP", "VN", "RS", "VSS"),
    "MB3": ("VP", "VP", "VDD", "VDD"),
    "MB4": ("VN", "VP", "VDD", "VDD"),
    "MB5": ("VBN", "VP", "VDD", "VDD"),
    "MB6": ("VBN", "VBN", "VSS", "VSS"),
    "MB7": ("VBN2", "VP", "VDD", "VDD"),
    "MB8": ("VBN2", "VBN2", "VSS", "VSS"),
    "MB9": ("VBP2", "VN", "VSS", "VSS"),
    "MB10": ("VBP2", "VBP2", "VDD", "VDD"),
    "MS1": ("VDD", "ST", "VN", "VSS"),
    "MS2": ("ST", "VN", "VSS", "VSS"),
}
# Replica stacks that take the place of the two cascode-leg diodes
REPLICA_TERMINALS = {
    "MB8": ("VBN2", "VBN2", "RN", "VSS"),
    "MB11": ("RN", "VBN2", "VSS", "VSS"),
    "MB10": ("VBP2", "VBP2", "RP", "VDD"),
    "MB12": ("RP", "VBP2", "VDD", "VDD"),
}
PULLUP_ROLE = "start-up pull-up"
CELL_DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11")
PRIMITIVES = {"nfet_01v8": sky.primitives.NMOS_1p8V_STD, "pfet_01v8": sky.primitives.PMOS_1p8V_STD,
              "nfet_01v8_lvt": sky.primitives.NMOS_1p8V_LOW, "pfet_01v8_lvt": sky.primitives.PMOS_1p8V_LOW}


@h.paramclass
class XhighPoParams:
    l = h.Param(dtype=float, desc="Body length in um")


# The kit's res_xhigh_po_0p35, which sky130-hdl21 does not declare with its own ports
XhighPo = h.ExternalModule(
    name="sky130_fd_pr__res_xhigh_po_0p35", desc="res_xhigh_po_0p35 of the kit",
    port_list=[h.Inout(name="r0"), h.Inout(name="r1"), h.Inout(name="sub")], paramtype=XhighPoParams)
Pair = h.ExternalModule(
    name="ota_fc_pair", desc="the input pair cell", port_list=[h.Inout(name=port) for port in PAIR_PORTS],
    paramtype=h.HasNoParams)
Nfold = h.ExternalModule(
    name="ota_fc_nfold", desc="the folding sinks and NMOS cascodes",
    port_list=[h.Inout(name=port) for port in NFOLD_PORTS], paramtype=h.HasNoParams)
Pload = h.ExternalModule(
    name="ota_fc_pload", desc="the tail, PMOS cascodes and low-voltage cascode mirror",
    port_list=[h.Inout(name=port) for port in PLOAD_PORTS], paramtype=h.HasNoParams)


class LiteralSpiceNetlister(SpiceNetlister):
    """SPICE netlister that writes a plain number bare and quotes only a true expression."""

    # Write sizes as literals, because ngspice reads a quoted size as an expression and then bins it
    # like a parameter: a 5 um finger lands in the kit's 3 to 5 um bin instead of its 5 to 7 um one
    def format_expression(self, expr):
        try:
            float(expr)
        except ValueError:
            return f"'{expr}'"
        return str(expr)


def um(value):
    return round(float(value), 4)


def mos_params(device):
    """Give each finger half of the diffusion strip it shares with its neighbour."""
    width = um(device["w_um"] / device["fingers"])
    area = um(width * STRIP_UM / 2)
    perimeter = um(width + STRIP_UM)

    # Write the kit's own diffusion squares, because sky130-hdl21 would otherwise write 0.29 / w as an expression
    squares = float(format(KIT_SQUARES_UM / width, ".6g"))
    return sky.Sky130MosParams(w=width, l=um(device["l_um"]), nf=1, ad=area, As=area, pd=perimeter,
                               ps=perimeter, nrd=squares, nrs=squares)


def pullup_terminals(index, stack):
    source = "VDD" if index == 0 else f"SU{index}"
    drain = "ST" if index == stack - 1 else f"SU{index + 1}"
    return drain, "VSS", source, "VDD"


def build(sizing):
    """Build the ota_fc module from a sizing."""
    devices = sizing["devices"]
    module = h.Module(name=sizing["block"])
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = module.add(h.Port(name=name) if name in PORTS else h.Signal(name=name))
        return nets[name]

    for name in PORTS:
        net(name)

    # Place the amplifier's cells, the pair's drains on F1 and F2
    module.add(Pair()(INP=net("INP"), INN=net("INN"), D1=net("F1"), D2=net("F2"), TAIL=net("TAIL"),
                      VSS=net("VSS")), name="PAIR")
    module.add(Nfold()(**{port: net(port) for port in NFOLD_PORTS}), name="NFOLD")
    module.add(Pload()(**{port: net(port) for port in PLOAD_PORTS}), name="PLOAD")

    # Place the bias and start-up transistors, one instance a finger
    pullups = [name for name, device in devices.items() if device["role"] == PULLUP_ROLE]
    for name, device in devices.items():
        if name in CELL_DEVICES:
            continue
        if name in pullups:
            terminals = pullup_terminals(pullups.index(name), len(pullups))
        elif name in REPLICA_TERMINALS and {"MB11", "MB12"} <= set(devices):
            terminals = REPLICA_TERMINALS[name]
        elif name in TERMINALS:
            terminals = TERMINALS[name]
        else:
            raise SystemExit(f"hdl21_ota_fc: the sizing names a device {name} that ota_fc has no place for")
        if device["model"] not in PRIMITIVES:
            raise SystemExit(f"hdl21_ota_fc: {name} is a {device['model']}, which this generator cannot place")
        primitive = PRIMITIVES[device["model"]](mos_params(device))
        drain, gate, source, body = (net(node) for node in terminals)
        for finger in range(device["fingers"]):
            module.add(primitive(d=drain, g=gate, s=source, b=body), name=f"{name}_{finger}")
    missing = sorted((set(TERMINALS) | set(CELL_DEVICES)) - set(devices) - {"MS1", "MS2"})
    if missing or devices["M1"]["w_um"] != devices["M2"]["w_um"]:
        raise SystemExit(f"hdl21_ota_fc: the sizing lacks {', '.join(missing) or 'an equal M2'}")

    # Bias resistor: res_xhigh_po in series with res_generic_nd
    bias = sizing["bias"]
    module.add(XhighPo(XhighPoParams(l=um(bias["xhigh_um"])))(r0=net("RS"), r1=net("RM"), sub=net("VSS")), name="RB1")
    module.add(sky.primitives.GEN_ND(sky.Sky130GenResParams(w=um(bias["nd_width_um"]), l=um(bias["nd_um"])))(
        p=net("RM"), n=net("VSS"), b=net("VSS")), name="RB2")

    # Load and extra output capacitance, top plate on OUT
    for prefix, bank in (("CL", sizing["load"]), ("CX", sizing["extra"])):
        side = um(bank["side_um"])
        for unit in range(bank["units"]):
            module.add(sky.primitives.MIM_M3(sky.Sky130MimParams(w=side, l=side))(p=net("OUT"), n=net("VSS")),
                       name=f"{prefix}_{unit}")
    return module


def main():
    sizing = json.loads(open(sys.argv[1]).read())
    LiteralSpiceNetlister(dest=sys.stdout).write_package(h.to_proto(build(sizing)))


if __name__ == "__main__":
    main()
