# Input pair cell ota_fc_pair

from dataclasses import dataclass

from . import cells, layout
from .tables import DEVICES

CELL = "ota_fc_pair"
PORTS = tuple(cells.CELLS[CELL]["ports"])
PAIR_DEVICES = cells.devices_of(CELL)


@dataclass(frozen=True)
class PairParams:
    finger_w_um: float = 6.0
    l_um: float = 1.0
    fingers: int = 16
    model: str = "pfet_01v8"

    def validate(self, layout=True):
        """Refuse a size the schematic cannot hold, or with layout=True one the generator cannot draw."""
        if self.model not in DEVICES:
            raise ValueError(f"model must be one of {', '.join(DEVICES)}, got {self.model!r}")
        if layout and DEVICES[self.model].polarity > 0:
            raise ValueError(f"the layout draws a PMOS pair in an n-well and cannot draw {self.model}")
        if self.fingers < 4 or self.fingers % 4:
            raise ValueError(f"fingers must be a multiple of 4 and at least 4, got {self.fingers}")
        shortest = DEVICES[self.model].lengths_um[0]
        if self.l_um < shortest:
            raise ValueError(f"l_um must be at least the kit's {shortest} um for {self.model}, got {self.l_um}")
        for name, value in (("finger_w_um", self.finger_w_um), ("l_um", self.l_um)):
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise ValueError(f"{name} must be on a 0.01 um grid, got {value}")
        if layout:
            cell(self)
        return self

    @property
    def kit_model(self):
        return DEVICES[self.model].model


def params_from_sizing(sizing):
    """Return the pair geometry and model of M1 in a sizing."""
    try:
        first = sizing["devices"]["M1"]
        second = sizing["devices"]["M2"]
        fingers = int(first["fingers"])
        params = PairParams(finger_w_um=round(first["w_um"] / fingers, 4), l_um=first["l_um"], fingers=fingers,
                            model=first["model"])
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise ValueError(f"the sizing gives no input pair M1: {error!r}") from None
    if (second["w_um"], second["l_um"], second["fingers"]) != (first["w_um"], first["l_um"], first["fingers"]):
        raise ValueError("the sizing gives M1 and M2 different sizes, which the common-centroid pair cannot draw")
    if second.get("model") != first["model"]:
        raise ValueError(f"the sizing gives M1 a {first['model']} and M2 a {second.get('model')}, "
                         "which one pair cell cannot hold")
    return params.validate(layout=False)


def cell(params, drawing=True):
    """Return the engine's cell of the pair, with the nets and drawing of cells.py at the parameters' size."""
    entry = cells.CELLS[CELL]
    devices = tuple(layout.Device(name, params.model, params.finger_w_um, params.l_um, params.fingers, *terminals)
                    for name, terminals in entry["devices"].items())
    title = (f"input pair of {params.kit_model}, {params.fingers} fingers of {params.finger_w_um:g}/{params.l_um:g} um "
             "per device")
    return layout.validate(layout.Cell(CELL, title, PORTS, devices, entry["groups"], entry["well"], entry["body"]),
                           drawing=drawing)


def schematic(params):
    """Return the SPICE schematic of the pair, one instance a finger."""
    params.validate(layout=False)
    return layout.schematic(cell(params, drawing=False))


def layout_tcl(params, gds_name=f"{CELL}.gds"):
    """Return the Magic Tcl script that draws the pair and writes its GDS."""
    return layout.build(cell(params.validate()), gds_name).tcl


def outline(params):
    """Return the planned outer edge of the p-tap ring as (left, bottom, right, top) in um."""
    return layout.build(cell(params.validate())).outline
