import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coquina.wrdata import DataError, number

# terminal order of each kit device in an extracted netlist, top plate first on a mim
TERMINALS = {
    "sg13_lv_nmos": ("drain", "gate", "source", "bulk"),
    "sg13_lv_pmos": ("drain", "gate", "source", "bulk"),
    "rppd": ("end", "end", "bulk"),
    "cap_cmim": ("top", "bottom"),
}

# magic ties every floating node to the global ground through 1e15 ohm
GROUND = "0"
FLOAT_OHMS = 1e12

SUPPLIES = ("vdd", "vss")


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple

    def roles(self):
        return TERMINALS.get(self.model, ())


@dataclass
class Netlist:
    name: str
    ports: tuple
    resistors: list
    devices: list

    def nets(self):
        nodes = set(self.ports)
        for first, second, _ in self.resistors:
            nodes.update((first, second))
        for device in self.devices:
            nodes.update(device.nodes)
        return {net_of(node) for node in nodes}


def net_of(node):
    """Net of a node in signoff's extracted netlist, where the resistive
    extraction names each node NET__SUFFIX and the net's own node NET."""
    return node.split("__", 1)[0]


def read_netlist(path):
    """The one subcircuit of a flat extracted netlist: its wire resistors and
    its devices. Capacitors are read and left out. Any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    name, ports, ended = None, (), False
    resistors, devices = [], []
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if ended:
            raise DataError(f"{where}: line after .ends")
        head = fields[0].lower()

        if head == ".subckt":
            if name is not None:
                raise DataError(f"{where}: a second subcircuit")
            if len(fields) < 3:
                raise DataError(f"{where}: subcircuit without ports")
            name, ports = fields[1], tuple(fields[2:])
            continue
        if name is None:
            raise DataError(f"{where}: {fields[0]!r} before .subckt")
        if head == ".ends":
            ended = True
        elif head[0] == "r":
            if len(fields) != 4:
                raise DataError(f"{where}: unparsed resistor {line.strip()!r}")
            ohms = number(fields[3], where)
            if not ohms > 0:
                raise DataError(f"{where}: resistor of {ohms:g} ohm")
            if GROUND in fields[1:3]:
                if ohms < FLOAT_OHMS:
                    raise DataError(f"{where}: {ohms:g} ohm to ground is no floating-node tie")
                continue
            if net_of(fields[1]) != net_of(fields[2]):
                raise DataError(f"{where}: resistor joins nets {net_of(fields[1])} and {net_of(fields[2])}")
            resistors.append((fields[1], fields[2], ohms))
        elif head[0] == "c":
            if len(fields) != 4:
                raise DataError(f"{where}: unparsed capacitor {line.strip()!r}")
            number(fields[3], where)
        elif head[0] == "x":
            plain = [field for field in fields[1:] if "=" not in field]
            if len(plain) < 2 or any("=" not in field for field in fields[len(plain) + 1:]):
                raise DataError(f"{where}: unparsed device {line.strip()!r}")
            device = Device(fields[0], plain[-1], tuple(plain[:-1]))
            if device.roles() and len(device.nodes) != len(device.roles()):
                raise DataError(f"{where}: {device.model} with {len(device.nodes)} terminals, "
                                f"not {len(device.roles())}")
            devices.append(device)
        else:
            raise DataError(f"{where}: unparsed line {line.strip()!r}")

    if name is None:
        raise DataError(f"{path}: no subcircuit")
    if not ended:
        raise DataError(f"{path}: no .ends")
    if not resistors:
        raise DataError(f"{path}: no wire resistors, so it was not extracted with resistance")
    return Netlist(name, ports, resistors, devices)


# node sets

def as_nets(nets):
    return (nets,) if isinstance(nets, str) else tuple(nets)


def check_nets(netlist, nets):
    known = netlist.nets()
    for net in nets:
        if net not in known:
            raise DataError(f"no net {net} in {netlist.name}")


def terminals(netlist, model, roles, nets, **where):
    """Nodes of the given roles of every model device where that role is on
    one of nets and each role named in where is on one of its nets."""
    nets = as_nets(nets)
    check_nets(netlist, nets)
    where = {role: as_nets(value) for role, value in where.items()}
    for value in where.values():
        check_nets(netlist, value)
    found = set()
    for device in netlist.devices:
        if device.model != model:
            continue
        by_role = {}
        for role, node in zip(device.roles(), device.nodes):
            by_role.setdefault(role, []).append(node)
        if not all(any(net_of(node) in value for node in by_role.get(role, ())) for role, value in where.items()):
            continue
        for role in roles:
            found.update(node for node in by_role.get(role, ()) if net_of(node) in nets)
    if not found:
        condition = "".join(f", {role} on {' or '.join(value)}" for role, value in where.items())
        raise DataError(f"no {model} {' or '.join(roles)} on {' or '.join(nets)}{condition} in {netlist.name}")
    return found


def pin(netlist, net):
    """The node at a port's label, which the extraction names after the net."""
    if net not in netlist.ports:
        raise DataError(f"{net} is no port of {netlist.name}")
    return {net}


# effective resistance

def effective_resistance(resistors, first, second):
    """Resistance between two node sets, each tied together, with every
    other node floating, from a Laplacian solve of the network."""
    first, second = set(first), set(second)
    if not first or not second:
        raise DataError("an empty node set")
    shared = first & second
    if shared:
        raise DataError(f"both sets hold {', '.join(sorted(shared))}")
    touched = set()
    for a, b, _ in resistors:
        touched.update((a, b))
    for node in sorted(first | second):
        if node not in touched:
            raise DataError(f"{node} touches no resistor")

    # the first set is node 0, the second node 1
    def index_of(node):
        return 0 if node in first else 1 if node in second else None

    index = {}
    edges = []
    for a, b, ohms in resistors:
        ends = []
        for node in (a, b):
            fixed = index_of(node)
            if fixed is None:
                fixed = index.setdefault(node, len(index) + 2)
            ends.append(fixed)
        if ends[0] != ends[1]:
            edges.append((ends[0], ends[1], 1.0 / ohms))

    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    reached, frontier = {0}, [0]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if 1 not in reached:
        raise DataError("no resistor path joins the two sets")

    # ground the second set and drive 1 A into the first
    order = {node: position for position, node in enumerate(sorted(reached - {1}))}
    laplacian = np.zeros((len(order), len(order)))
    for a, b, conductance in edges:
        if a not in reached:
            continue
        for near, far in ((a, b), (b, a)):
            if near in order:
                laplacian[order[near], order[near]] += conductance
                if far in order:
                    laplacian[order[near], order[far]] -= conductance
    current = np.zeros(len(order))
    current[order[0]] = 1.0
    try:
        voltage = np.linalg.solve(laplacian, current)
    except np.linalg.LinAlgError:
        raise DataError("the network's equations are singular") from None
    ohms = float(voltage[order[0]])
    if not (math.isfinite(ohms) and ohms > 0):
        raise DataError(f"resistance of {ohms} ohm")
    return ohms


# paths of the lna cell

def lna_paths(netlist):
    """(net, from, to, first set, second set) of each RF path of the lna
    cell. Terminals are found by net and device type, never by instance name."""
    nmos = "sg13_lv_nmos"
    paths = [
        ("rfin", "pin", "M1 sources", pin(netlist, "rfin"),
         terminals(netlist, nmos, ("drain", "source"), "rfin", gate="g1")),
        ("rfin", "pin", "Cin bottom plate", pin(netlist, "rfin"),
         terminals(netlist, "cap_cmim", ("bottom",), "rfin", top="g2")),
    ]
    coupling = {"g1": ("Cc", "x2"), "g2": ("Cin", "rfin")}
    for gate, device in (("g1", "M1"), ("g2", "M2"), ("g3", "M3"), ("g4", "M4")):
        gates = terminals(netlist, nmos, ("gate",), gate)
        paths.append((gate, "rppd end", f"{device} gates", terminals(netlist, "rppd", ("end",), gate), gates))
        if gate in coupling:
            cap, other = coupling[gate]
            paths.append((gate, f"{cap} top plate", f"{device} gates",
                          terminals(netlist, "cap_cmim", ("top",), gate, bottom=other), gates))
    for tank, gate, device in (("lna_outp", "g3", "M3"), ("lna_outn", "g4", "M4")):
        paths.append((tank, "pin", f"{device} drains", pin(netlist, tank),
                      terminals(netlist, nmos, ("drain", "source"), tank, gate=gate)))
        paths.append((tank, "pin", "fixed cap top plate", pin(netlist, tank),
                      terminals(netlist, "cap_cmim", ("top",), tank, bottom=SUPPLIES)))
    # a tank with caps to both supplies, fixed or to vss, gets a return path to each
    for tank in ("lna_outp", "lna_outn"):
        plates = terminals(netlist, "cap_cmim", ("bottom",), SUPPLIES, top=tank)
        for supply in SUPPLIES:
            returns = {node for node in plates if net_of(node) == supply}
            if returns:
                paths.append((supply, f"{tank} cap bottom plate", "pin", returns, pin(netlist, supply)))
    return paths


def report(netlist_path):
    netlist = read_netlist(netlist_path)
    rows = [(net, start, end, len(first), len(second), effective_resistance(netlist.resistors, first, second))
            for net, start, end, first, second in lna_paths(netlist)]
    print(f"path resistance in {netlist_path}, wire and via resistors alone")
    print(f"{'net':<9}  {'from':<31}  {'to':<20}  {'nodes':>9}  {'ohm':>8}")
    for net, start, end, first, second, ohms in rows:
        print(f"{net:<9}  {start:<31}  {end:<20}  {first:4d} {second:4d}  {ohms:8.2f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m coquina.paths",
                                     description="resistance of the lna cell's RF paths in its rc-extracted netlist")
    parser.add_argument("netlist")
    arguments = parser.parse_args(argv)
    try:
        report(arguments.netlist)
    except DataError as error:
        print(f"paths: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
