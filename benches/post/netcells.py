"""The array's bit cells found by connectivity in a SPICE netlist, schematic or extracted.

A cell is found from its two access devices: each is an nMOS with its gate on WLr and one
end on BLc or BLBc, and its other end is a storage node. The pull-up and pull-down of that
node are the pMOS and the other nMOS with one end on it. Names are relative to an instance
of the array, as ngspice builds them: a device inside xc0_0.xl is xc0_0.xl.xp, and its
node q inside xc0_0 is xc0_0.q. An extraction that keeps no hierarchy names them as it
likes, so nothing here relies on the schematic's instance names.
"""

import re
from dataclasses import dataclass

ROWS = 16
COLUMNS = 16
ROLES = ("pl", "pr", "nl", "nr", "al", "ar")
KIT_DEVICE = re.compile(r"sky130_fd_pr__(n|p)fet_\w+", re.I)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str       # instance path below the array, lower case
    model: str      # the kit's device, lower case
    drain: str
    gate: str
    source: str

    @property
    def spice(self):
        """The device as ngspice names it below the array's instance, for @...[param]."""
        return f"{self.path}.m{self.model}"


@dataclass(frozen=True)
class Cell:
    q: str
    qb: str
    devices: dict   # role -> Device


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]", line)[0]
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])}, all lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = [word for word in line.lower().split() if "=" not in word and word != "params:"]
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            found[current][1].append((words[0], words[1:-1], words[-1]))
    return found


def flatten(netlist, top="array"):
    """Every kit MOS device below top, with its nets named at top's level."""
    cells = subcircuits(netlist)
    if top not in cells:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    devices = []

    def walk(name, prefix, nets):
        ports, instances = cells[name]
        for instance, nodes, model in instances:
            path = prefix + instance
            if KIT_DEVICE.fullmatch(model):
                if len(nodes) != 4:
                    raise NetlistError(f"{path}: a MOS device needs 4 nodes, found {len(nodes)}")
                drain, gate, source, _ = (nets.get(node, prefix + node) for node in nodes)
                devices.append(Device(path, model, drain, gate, source))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nodes):
                    raise NetlistError(f"{path}: {len(nodes)} nodes for the {len(inner_ports)} ports of {model}")
                walk(model, path + ".", {port: nets.get(node, prefix + node) for port, node in zip(inner_ports, nodes)})

    walk(top, "", {port: port for port in cells[top][0]})
    return devices


def find_cells(netlist, top="array"):
    """{(row, column): Cell} for the 16 x 16 array, or NetlistError if any cell is not whole."""
    devices = flatten(netlist, top)
    nmos = [device for device in devices if device.model.startswith("sky130_fd_pr__nfet")]
    pmos = [device for device in devices if device.model.startswith("sky130_fd_pr__pfet")]
    lines = {f"wl{row}": row for row in range(ROWS)}
    bitlines = {f"bl{column}": (column, "l") for column in range(COLUMNS)}
    bitlines |= {f"blb{column}": (column, "r") for column in range(COLUMNS)}

    access = {}
    for device in nmos:
        if device.gate not in lines:
            continue
        ends = [end for end in (device.drain, device.source) if end in bitlines]
        if len(ends) != 1:
            raise NetlistError(f"{device.path}: gate on {device.gate} but not one end on a bitline")
        column, side = bitlines[ends[0]]
        node = device.source if ends[0] == device.drain else device.drain
        key = (lines[device.gate], column, side)
        if key in access:
            raise NetlistError(f"two access devices for cell {key[0]} {key[1]} side {side}")
        access[key] = (device, node)

    def on(node, group, other):
        return [device for device in group if node in (device.drain, device.source)
                and other in (device.drain, device.source)]

    found = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (row, column, "l") not in access or (row, column, "r") not in access:
                raise NetlistError(f"cell {row} {column} has no access device on one side")
            (left_access, q), (right_access, qb) = access[(row, column, "l")], access[(row, column, "r")]
            roles = {"al": left_access, "ar": right_access}
            for node, opposite, side in ((q, qb, "l"), (qb, q, "r")):
                ups = [device for device in on(node, pmos, "vdda") if device.gate == opposite]
                downs = [device for device in on(node, nmos, "vss") if device.gate == opposite]
                if len(ups) != 1 or len(downs) != 1:
                    raise NetlistError(f"cell {row} {column}: {len(ups)} pull-ups and {len(downs)} pull-downs"
                                       f" on {node} driven from {opposite}")
                roles["p" + side], roles["n" + side] = ups[0], downs[0]
            found[(row, column)] = Cell(q, qb, {role: roles[role] for role in ROLES})
    return found
