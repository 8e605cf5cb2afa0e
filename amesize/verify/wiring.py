import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from amesize.revision import RevisionError, commit

BUDGET_OHM = 2.0
UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class WiringError(ValueError):
    pass


@dataclass
class Netlist:
    ports: list
    resistors: list      # (node, node, ohm)
    devices: list        # (name, drain, gate, source, body)


def _value(text, where):
    word = text.lower()
    for suffix in sorted(UNITS, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[: -len(suffix)]) * UNITS[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise WiringError(f"{where}: '{text}' is not a number") from None


def parse(path, cell):
    """The resistors and MOS devices of one subcircuit of a flat extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: no such netlist") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    netlist = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) > 1 and words[1] == cell:
                netlist = Netlist(ports=words[2:], resistors=[], devices=[])
            continue
        if netlist is None:
            continue
        if head.startswith(".ends"):
            break
        if head[0] == "r":
            if len(words) < 4:
                raise WiringError(f"{where}: resistor line too short")
            ohm = _value(words[3], where)
            if not math.isfinite(ohm) or ohm < 0:
                raise WiringError(f"{where}: resistance {words[3]} is not a finite positive value")
            netlist.resistors.append((words[1], words[2], ohm))
        elif head[0] == "x":
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) != 5:
                raise WiringError(f"{where}: expected drain, gate, source, body and model")
            if "fet" not in nodes[4]:
                raise WiringError(f"{where}: '{nodes[4]}' is not a MOS device")
            netlist.devices.append((words[0], *nodes[:4]))
        elif head[0] == "c" or head.startswith("."):
            continue
        else:
            raise WiringError(f"{where}: unexpected element '{words[0]}'")
    if netlist is None:
        raise WiringError(f"{path}: no subcircuit '{cell}'")
    return netlist


def effective_resistance(netlist, port, terminals):
    """Resistance from a port to a set of device terminals, each drawing an equal share of the current.

    The figure is the mean terminal voltage over the total current, which is what the devices lose in VSD.
    """
    if not terminals:
        raise WiringError(f"no device terminal on the net of {port}")
    index = {}
    for a, b, _ in netlist.resistors:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    for node in [port, *terminals]:
        index.setdefault(node, len(index))
    size = len(index)
    rows, cols, values = [], [], []
    for a, b, ohm in netlist.resistors:
        i, j = index[a], index[b]
        if i == j:
            continue
        if ohm == 0:
            raise WiringError(f"zero-ohm resistor between {a} and {b}")
        g = 1.0 / ohm
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    matrix = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()
    count, label = connected_components(matrix != 0, directed=False)
    p = index[port]
    stray = [t for t in terminals if label[index[t]] != label[p] and index[t] != p]
    if stray:
        raise WiringError(f"{len(stray)} terminals are not joined to {port} by wiring, such as {stray[0]}")
    keep = np.flatnonzero(label == label[p])
    keep = keep[keep != p]
    if keep.size == 0:
        raise WiringError(f"no wiring resistor on the net of {port}, so its resistance was not extracted")
    where = {node: k for k, node in enumerate(keep)}
    reduced = matrix[keep][:, keep].tocsc()
    current = np.zeros(keep.size)
    share = 1.0 / len(terminals)
    for t in terminals:
        if index[t] != p:
            current[where[index[t]]] += share
    voltage = np.atleast_1d(spsolve(reduced, current))
    if not np.all(np.isfinite(voltage)):
        raise WiringError(f"the wiring of {port} gave no finite solution")
    return float(sum(voltage[where[index[t]]] for t in terminals if index[t] != p) * share)


def pass_terminals(netlist, source_port, drain_port):
    """Sources and drains of the devices that conduct between two ports; dummies are left out."""
    nets = _nets(netlist)
    source_net, drain_net = nets.get(source_port), nets.get(drain_port)
    if source_net is None or drain_net is None:
        raise WiringError(f"ports {source_port} and {drain_port} must both be in the netlist's wiring")
    sources, drains = [], []
    for name, drain, _gate, source, _body in netlist.devices:
        ends = {nets.get(drain): drain, nets.get(source): source}
        if source_net in ends and drain_net in ends and source_net != drain_net:
            sources.append(ends[source_net])
            drains.append(ends[drain_net])
        elif len(ends) == 2 and (source_net in ends or drain_net in ends):
            # one end on a port's wiring and the other on neither: an open the reading must not hide
            loose = [node for net, node in ends.items() if net not in (source_net, drain_net)][0]
            raise WiringError(f"device {name}: its end {loose} is joined to neither {source_port} nor {drain_port}")
    if not sources:
        raise WiringError(f"no device conducts between {source_port} and {drain_port}")
    return sources, drains


def _nets(netlist):
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in netlist.resistors:
        parent[find(a)] = find(b)
    for device in netlist.devices:
        for node in device[1:]:
            find(node)
    for port in netlist.ports:
        find(port)
    return {node: find(node) for node in parent}


@dataclass
class Reading:
    devices: int
    vin_ohm: float
    vout_ohm: float

    @property
    def total_ohm(self):
        return self.vin_ohm + self.vout_ohm

    def passes(self, budget=BUDGET_OHM):
        return self.total_ohm <= budget


def read(path, cell, vin="VIN", vout="VOUT"):
    netlist = parse(path, cell)
    if not netlist.resistors:
        raise WiringError(f"{path}: '{cell}' has no wiring resistors; extract it with parasitics = \"rc\"")
    for port in (vin, vout):
        if port not in netlist.ports:
            raise WiringError(f"{path}: '{cell}' has no port {port}")
    sources, drains = pass_terminals(netlist, vin, vout)
    return Reading(
        devices=len(sources),
        vin_ohm=effective_resistance(netlist, vin, sources),
        vout_ohm=effective_resistance(netlist, vout, drains),
    )


def report(reading, path, cell, run, budget=BUDGET_OHM):
    verdict = "within" if reading.passes(budget) else "over"
    return "\n".join([
        f"# Wiring resistance of {cell}",
        "",
        f"Generated by {run}; edit the generator, not this file. The resistances were read from `{path}`.",
        f"Each of the {reading.devices} conducting fingers draws an equal share of the current, and the figure",
        "is the mean drop at the fingers over that current.",
        "",
        "| Path | Resistance |",
        "|---|---|",
        f"| VIN pin to sources | {reading.vin_ohm * 1000:.1f} mohm |",
        f"| drains to VOUT pin | {reading.vout_ohm * 1000:.1f} mohm |",
        f"| total | {reading.total_ohm * 1000:.1f} mohm |",
        f"| drop at 10 mA | {reading.total_ohm * 10:.2f} mV |",
        "",
        f"The total is {verdict} the {budget:g} ohm wiring budget.",
        "",
    ])


def add_arguments(parser):
    parser.add_argument("netlist", help="extracted netlist with wiring resistors")
    parser.add_argument("--cell", default="ldo_pass")
    parser.add_argument("--report", help="write a short report here")
    parser.add_argument("--after", default="", help="the commands that made the extracted netlist, named in the report")


def run(args):
    try:
        # before anything is written, so that a clean tree reads as clean
        made_at = commit(args.report) if args.report else None
        reading = read(args.netlist, args.cell)
    except (WiringError, RevisionError) as err:
        print(f"amesize wiring: {err}", file=sys.stderr)
        return 1
    print(f"{args.cell}.wiring_vin_ohm = {reading.vin_ohm:.4f}")
    print(f"{args.cell}.wiring_vout_ohm = {reading.vout_ohm:.4f}")
    print(f"{args.cell}.wiring_total_ohm = {reading.total_ohm:.4f}")
    if args.report:
        command = f"amesize wiring {args.netlist} --cell {args.cell} --report {args.report}"
        run = f"`{command}` at {made_at}" + (f", after {args.after}" if args.after else "")
        Path(args.report).write_text(report(reading, args.netlist, args.cell, run))
    if not reading.passes():
        print(f"amesize wiring: {reading.total_ohm:.3f} ohm is over the {BUDGET_OHM:g} ohm budget", file=sys.stderr)
        return 1
    return 0
