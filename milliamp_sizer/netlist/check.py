# Netlist check against the sizing

import re
from pathlib import Path

from .. import cells as block_cells
from . import NetlistError, spice

KIT_PREFIX = "sky130_fd_pr__"
TRANSISTOR_PREFIXES = (KIT_PREFIX + "nfet", KIT_PREFIX + "pfet")
TOLERANCE_UM = 1e-6
MULTIPLIERS = ("nf", "m", "mult", "mf")
MIM_MODEL = KIT_PREFIX + "cap_mim_m3_1"
SHOWN = 8


def check_netlist(path, sizing, names=None):
    """Raise NetlistError where a written netlist disagrees with the sizing's devices, or with those named.

    With names given, the check covers the cells of those devices and every cell of the block that the file defines.
    """
    path = Path(path)
    cells, ports = read_cells(path)
    block, devices = sizing_devices(sizing, names)
    problems = []
    accounted = set()
    if names is None:
        checked = {block, *block_cells.CELL_NAMES}
    else:
        checked = {block_cells.cell_of(name) or block for name in devices}
        checked |= {cell for cell in block_cells.CELL_NAMES if cell.lower() in cells}
    if not checked:
        raise NetlistError(f"{path} holds no cell of {block} and the check was given no device, so it checks nothing")
    for cell in sorted(checked):
        if cell.lower() not in cells:
            raise NetlistError(f"{path} has no subcircuit {cell}")
    terminals = device_terminals(sizing, devices, block)

    # Find each device's fingers in its own cell
    for name, device in devices.items():
        cell = block_cells.cell_of(name) or block
        instances = cells[cell.lower()]
        pattern = re.compile(rf"x{re.escape(name.lower())}_\d+")
        count = sum(1 for key in instances if pattern.fullmatch(key))
        if count != device["fingers"]:
            problems.append(f"{name} has {count} instances in {cell} but {device['fingers']} fingers in the sizing")
        for finger in range(device["fingers"]):
            key = f"x{name.lower()}_{finger}"
            if key not in instances:
                problems.append(f"{name} finger {finger} (x{name}_{finger}) is missing from {cell}")
                continue
            accounted.add((cell.lower(), key))
            where = f"{name} finger {finger} ({instances[key].name})"
            problems.extend(compare(where, instances[key], device))
            problems.extend(compare_nodes(where, instances[key], terminals.get(name)))

    # Hold the bias resistors and the MIM units to the sizing
    for cell, parts in passives(sizing, checked):
        instances = cells[cell.lower()]
        if cell == block_cells.CAP:
            count = sum(1 for instance in instances.values() if model_of(instance).lower() == MIM_MODEL)
            if count != len(parts):
                problems.append(f"{cell} holds {count} MIM units but the sizing has {len(parts)}")
        for part in parts:
            key = f"x{part.name.lower()}"
            if key not in instances:
                problems.append(f"{part.name} (x{part.name}) is missing from {cell}")
                continue
            accounted.add((cell.lower(), key))
            wanted = {"model": part.kit_model, "w": part.w_um, "l": part.l_um}
            where = f"{part.name} ({instances[key].name}) in {cell}"
            problems.extend(compare(where, instances[key], wanted))
            nodes = (part.plus, part.minus, part.body) if cell == block_cells.BIAS else (part.top, part.bottom)
            problems.extend(compare_nodes(where, instances[key], nodes))

    # Hold each checked cell to its own ports
    for cell in sorted(checked - {block}):
        wanted = tuple(block_cells.CELLS[cell]["ports"])
        if tuple(port.upper() for port in ports[cell.lower()]) != wanted:
            problems.append(f"{cell} has the ports {' '.join(ports[cell.lower()])} instead of {' '.join(wanted)}")

    # Require the block to place each checked cell exactly once, on the nets that cells.py names
    if block in checked:
        for cell in sorted(checked - {block}):
            placed = [instance for instance in cells[block.lower()].values() if instance.model.lower() == cell.lower()]
            accounted |= {(block.lower(), instance.name.lower()) for instance in placed}
            if len(placed) != 1:
                problems.append(f"{block} places {cell} {len(placed)} times instead of once")
                continue
            wanted = tuple(block_cells.CELLS[cell]["ports"].values())
            if tuple(node.upper() for node in placed[0].nodes) != wanted:
                problems.append(f"{placed[0].name} in {block} ties {cell} to {' '.join(placed[0].nodes)} "
                                f"instead of {' '.join(wanted)}")

    # Refuse a kit device that the sizing does not account for, and anything else in a checked cell
    owners = {re.compile(rf"x{re.escape(name.lower())}_\d+"): name for name in sizing["devices"]}
    for cell, instances in cells.items():
        for key, instance in instances.items():
            if (cell, key) in accounted:
                continue
            owner = next((name for pattern, name in owners.items() if pattern.fullmatch(key)), None)
            home = (block_cells.cell_of(owner) or block) if owner else None
            model = model_of(instance)
            if home and home.lower() != cell:
                problems.append(f"{instance.name} in {cell} is a finger of {owner}, which belongs in {home}")
            elif model.lower().startswith(TRANSISTOR_PREFIXES):
                problems.append(f"{instance.name} in {cell} is a {model} that no device of the sizing accounts for")
            elif model.lower().startswith(KIT_PREFIX) or cell in {name.lower() for name in checked}:
                kind = f"a {model}" if instance.name.lower().startswith("x") else "an ideal element"
                problems.append(f"{instance.name} in {cell} is {kind} that neither the sizing nor the cells "
                                "account for")

    # Report the first disagreements
    if problems:
        shown = "; ".join(problems[:SHOWN])
        more = f"; and {len(problems) - SHOWN} more" if len(problems) > SHOWN else ""
        raise NetlistError(f"{path} disagrees with the sizing: {shown}{more}")


def device_terminals(sizing, devices, block):
    """Return the drain, gate, source and body that cells.py gives each device in its cell."""
    try:
        bias = block_cells.bias_terminals(sizing)
    except (KeyError, TypeError, AttributeError) as error:
        raise NetlistError(f"the sizing gives no usable bias devices: {error!r}") from None
    terminals = {}
    for name in devices:
        cell = block_cells.cell_of(name) or block
        if cell == block_cells.BIAS:
            terminals[name] = bias.get(name)
        elif cell in block_cells.CELLS:
            terminals[name] = block_cells.CELLS[cell]["devices"].get(name)
    return terminals


def passives(sizing, checked):
    """Return the bias resistors and the MIM units that the sizing gives each checked cell."""
    found = []
    for cell, parts in ((block_cells.BIAS, block_cells.resistors), (block_cells.CAP, block_cells.capacitors)):
        if cell not in checked:
            continue
        try:
            found.append((cell, parts(sizing)))
        except ValueError as error:
            raise NetlistError(f"the sizing gives no usable passives for {cell}: {error}") from None
    return found


def read_cells(path):
    """Return each subcircuit's instances by lower-case name, and its ports, under the subcircuit's lower-case name."""
    try:
        subckts = spice.read(path.read_text())
    except OSError as error:
        raise NetlistError(f"{path} cannot be read: {error}") from None
    except spice.SpiceError as error:
        raise NetlistError(f"{path} does not parse: {error}") from None
    cells = {}
    ports = {}
    for subckt in subckts.values():
        if subckt.name.lower() in cells:
            raise NetlistError(f"{path} defines {subckt.name} twice when case is ignored")
        instances = {}
        for instance in subckt.instances.values():
            if instance.name.lower() in instances:
                raise NetlistError(f"{path} holds {instance.name} twice in {subckt.name} when case is ignored")
            instances[instance.name.lower()] = instance
        cells[subckt.name.lower()] = instances
        ports[subckt.name.lower()] = subckt.ports
    return cells, ports


def sizing_devices(sizing, names):
    """Return the block's name and the named devices' model, finger width, length and finger count."""
    try:
        block = sizing["block"]
        every = sizing["devices"]
        names = list(every) if names is None else list(names)
    except (KeyError, TypeError) as error:
        raise NetlistError(f"the sizing gives no block and devices to check: {error!r}") from None
    if not isinstance(block, str):
        raise NetlistError(f"the sizing's block is {block!r}, not a cell name")
    devices = {}
    for name in names:
        try:
            device = every[name]
            fingers = device["fingers"]
            if not isinstance(fingers, int) or fingers < 1:
                raise ValueError(f"fingers is {fingers!r}")
            devices[name] = {"model": KIT_PREFIX + device["model"], "fingers": fingers,
                             "w": round(device["w_um"] / fingers, 4), "l": float(device["l_um"])}
        except (KeyError, TypeError, ValueError) as error:
            raise NetlistError(f"the sizing gives no usable {name}: {error!r}") from None
    return block, devices


def model_of(instance):
    # Take the last node of a bare element, because the reader keeps only a subcircuit call's model apart
    if instance.model or not instance.nodes:
        return instance.model
    return instance.nodes[-1]


def compare(where, instance, device):
    """Return the differences in model, width, length and multiplier between one instance and the sizing."""
    problems = []
    if instance.model.lower() != device["model"].lower():
        problems.append(f"{where}: model is {instance.model or 'missing'} in the netlist, {device['model']} in the sizing")
    for field in ("w", "l"):
        value = instance.params.get(field)
        if value is None:
            problems.append(f"{where}: {field} is missing in the netlist, {text(device[field])} in the sizing")
        elif abs(value - device[field]) > TOLERANCE_UM:
            problems.append(f"{where}: {field} is {text(value)} in the netlist, {text(device[field])} in the sizing")

    # Refuse a multiplier, because it would widen the finger past the sizing's width
    for field in MULTIPLIERS:
        value = instance.params.get(field, 1.0)
        if value != 1.0:
            problems.append(f"{where}: {field} is {text(value)} in the netlist, 1 for one finger")
    return problems


def compare_nodes(where, instance, nodes):
    """Return a difference between an instance's nodes and those that cells.py gives it."""
    if nodes is None:
        return []
    if tuple(node.upper() for node in instance.nodes) != tuple(nodes):
        return [f"{where}: nodes are {' '.join(instance.nodes)} in the netlist, {' '.join(nodes)} in the cells"]
    return []


def text(value):
    return format(value, ".10g")
