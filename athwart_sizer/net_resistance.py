import argparse
import statistics
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HIGH_OHMS = 1e9
NETS = ("VSS", "VDD")
ROLES = ("current", "body", "gate")  # in precedence
# terminal roles in the order of the netlist's nodes
MOS_ROLES = ("current", "gate", "current", "body")
RESISTOR_ROLES = ("current", "current", "body")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str

    def roles(self):
        model = self.model.lower()
        if "fet" in model:
            expected = MOS_ROLES
        elif "res" in model:
            expected = RESISTOR_ROLES
        else:
            raise NetlistError(f"device {self.name} is a {self.model}, neither a transistor nor a resistor")
        if len(self.nodes) != len(expected):
            raise NetlistError(f"device {self.name} has {len(self.nodes)} nodes, a {self.model} has {len(expected)}")
        return list(zip(self.nodes, expected))


@dataclass
class Extracted:
    name: str
    ports: list
    resistors: list
    devices: list


def net_of(node):
    return node.split("__", 1)[0]


def cards(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    name, ports, resistors, devices = None, None, [], []
    for card in cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"{path}: more than one subcircuit")
            if len(words) < 3:
                raise NetlistError(f"{path}: a subcircuit without ports")
            name, ports = words[1], words[2:]
        elif head.startswith("."):
            continue
        elif name is None:
            raise NetlistError(f"{path}: {words[0]} lies outside a subcircuit")
        elif head.startswith("r"):
            if len(words) < 4:
                raise NetlistError(f"{path}: resistor {words[0]} has no value")
            try:
                ohms = float(words[3])
            except ValueError:
                raise NetlistError(f"{path}: resistor {words[0]} has the value {words[3]}") from None
            if not 0 < ohms < float("inf"):
                raise NetlistError(f"{path}: resistor {words[0]} has the value {words[3]}")
            resistors.append((words[1], words[2], ohms))
        elif head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"{path}: device {words[0]} has no node or no model")
            devices.append(Device(name=words[0], nodes=plain[:-1], model=plain[-1]))
    if name is None:
        raise NetlistError(f"{path}: no subcircuit")
    if not resistors:
        raise NetlistError(f"{path}: no resistor, so not an RC extraction")
    return Extracted(name=name, ports=ports, resistors=resistors, devices=devices)


# COUNTS

def wired(extracted):
    """Resistors between two nodes, leaving out the ties to ground that keep floating nodes solvable"""
    return [(a, b, ohms) for a, b, ohms in extracted.resistors if a != b and "0" not in (a, b)]


def counts(extracted):
    """Resistors, resistors above HIGH_OHMS and resistor nodes by net. A resistor between two nets counts under
    both names joined."""
    found, high, nodes = Counter(), Counter(), defaultdict(set)
    for a, b, ohms in wired(extracted):
        first, second = sorted((net_of(a), net_of(b)))
        net = first if first == second else f"{first}/{second}"
        found[net] += 1
        high[net] += ohms > HIGH_OHMS
        nodes[net].update((a, b))
    return {net: (found[net], high[net], len(nodes[net])) for net in found}


# PORT RESISTANCE

def terminals(extracted, net):
    """Device terminals on net, each with its role. A node of two roles takes the one first in ROLES."""
    found = {}
    for device in extracted.devices:
        for node, role in device.roles():
            if net_of(node) == net and (node not in found or ROLES.index(role) < ROLES.index(found[node])):
                found[node] = role
    return found


def port_resistance(extracted, port):
    """Effective resistance from the port to every device terminal on its net, by terminal"""
    if port not in extracted.ports:
        raise NetlistError(f"{extracted.name}: no port {port}")
    ends = terminals(extracted, port)
    if not ends:
        raise NetlistError(f"{extracted.name}: no device terminal on {port}")
    links = defaultdict(list)
    for a, b, ohms in wired(extracted):
        links[a].append((b, ohms))
        links[b].append((a, ohms))
    reached, frontier = {port}, [port]
    while frontier:
        node = frontier.pop()
        for other, _ in links[node]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    cut = sorted(node for node in ends if node not in reached)
    if cut:
        raise NetlistError(f"{extracted.name}: {cut[0]} has no resistive path to {port}")
    inner = sorted(reached - {port})
    index = {node: position for position, node in enumerate(inner)}
    matrix = np.zeros((len(inner), len(inner)))
    for node in inner:
        for other, ohms in links[node]:
            matrix[index[node], index[node]] += 1 / ohms
            if other != port:
                matrix[index[node], index[other]] -= 1 / ohms
    wanted = [node for node in ends if node != port]
    found = {node: 0.0 for node in ends if node == port}
    if wanted:
        columns = np.zeros((len(inner), len(wanted)))
        for column, node in enumerate(wanted):
            columns[index[node], column] = 1.0
        solved = np.linalg.solve(matrix, columns)
        found.update({node: float(solved[index[node], column]) for column, node in enumerate(wanted)})
    return found


def spread(values):
    return (len(values), statistics.median(values), max(values)) if values else None


@dataclass
class Summary:
    cell: str
    resistors: int
    nodes: int
    by_net: dict
    resistance: dict


def summarise(path, nets=NETS):
    """Counts and port resistances of one extracted cell. A net that is not a port of the cell is left out."""
    extracted = read(path)
    resistance = {}
    for net in nets:
        if net not in extracted.ports:
            continue
        found = port_resistance(extracted, net)
        roles = terminals(extracted, net)
        resistance[net] = {"all": spread(list(found.values()))}
        for role in ROLES:
            resistance[net][role] = spread([ohms for node, ohms in found.items() if roles[node] == role])
    links = wired(extracted)
    return Summary(cell=extracted.name, resistors=len(links), nodes=len({node for a, b, _ in links for node in (a, b)}),
                   by_net=counts(extracted), resistance=resistance)


# TABLES

def count_table(summaries, nets=NETS):
    head = ["Cell", "Resistors", "Nodes"]
    for net in nets:
        head += [f"{net} resistors", f"{net} above 1 GOhm", f"{net} nodes"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for summary in summaries:
        row = [summary.cell, str(summary.resistors), str(summary.nodes)]
        for net in nets:
            row += [str(value) for value in summary.by_net.get(net, (0, 0, 0))]
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def resistance_table(summaries):
    head = ["Cell", "Port", "Terminals", "Median (Ohm)", "Greatest (Ohm)"]
    for role in ROLES:
        head += [f"{role.capitalize()} median", f"{role.capitalize()} greatest"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for summary in summaries:
        for net, figures in summary.resistance.items():
            count, median, greatest = figures["all"]
            row = [summary.cell, net, str(count), f"{median:.1f}", f"{greatest:.1f}"]
            for role in ROLES:
                row += [f"{figures[role][1]:.1f}", f"{figures[role][2]:.1f}"] if figures[role] else ["-", "-"]
            lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m athwart_sizer.net_resistance",
                                     description="resistors by net and the effective resistance from the supply "
                                                 "ports to the device terminals of extracted cells")
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--net", action="append", dest="nets", help="port to measure from (default VSS and VDD)")
    arguments = parser.parse_args(argv)
    nets = tuple(arguments.nets or NETS)
    try:
        summaries = [summarise(path, nets) for path in arguments.netlists]
    except NetlistError as error:
        print(f"net_resistance: {error}", file=sys.stderr)
        return 1
    missing = [net for net in nets if not any(net in summary.resistance for summary in summaries)]
    if missing:
        print(f"net_resistance: no netlist has the port {missing[0]}", file=sys.stderr)
        return 1
    print(count_table(summaries, nets))
    print()
    print(resistance_table(summaries))
    return 0


if __name__ == "__main__":
    sys.exit(main())
