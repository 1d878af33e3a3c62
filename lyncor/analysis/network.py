"""Resistor networks of an extracted netlist

Reads the flat netlist that signoff extracts with parasitics = "rc" (one
subcircuit of R, C and X lines) and solves its resistors as a network. A
net's pieces are NET__*, so a net's family is the name before the first
"__".
"""
import re

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix: 1.5k, 55m, 3e-3."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def family(node):
    """The net that a piece belongs to: VSSA__label1xt50 -> VSSA."""
    return node.split("__", 1)[0]


def logical_lines(text):
    """Lines with continuations joined and comments dropped, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


class Netlist:
    """Resistors and instances of one flat subcircuit."""

    def __init__(self, text):
        self.resistors = []  # (node, node, ohms)
        self.instances = []  # (name, nodes, model, parameters)
        self.name = None
        self.ports = []
        ended = False
        for number, line in logical_lines(text):
            fields = line.split()
            head = fields[0].lower()
            if head == ".subckt":
                if self.name is not None:
                    raise NetlistError(f"line {number}: a second subcircuit; the netlist must be flat")
                if len(fields) < 2:
                    raise NetlistError(f"line {number}: a subcircuit with no name")
                self.name, self.ports = fields[1], fields[2:]
            elif head == ".ends":
                ended = True
            elif head == ".end":
                continue
            elif self.name is None or ended:
                raise NetlistError(f"line {number}: {fields[0]} outside the subcircuit")
            elif head.startswith("r"):
                if len(fields) < 4:
                    raise NetlistError(f"line {number}: a resistor needs two nodes and a value: {line}")
                ohms = value(fields[3].split("=", 1)[-1])
                if ohms <= 0:
                    raise NetlistError(f"line {number}: resistor {fields[0]} of {ohms} ohm")
                self.resistors.append((fields[1], fields[2], ohms))
            elif head.startswith("c"):
                if len(fields) < 4:
                    raise NetlistError(f"line {number}: a capacitor needs two nodes and a value: {line}")
                value(fields[3].split("=", 1)[-1])
            elif head.startswith("x"):
                words = [field for field in fields[1:] if "=" not in field]
                parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                if len(words) < 2:
                    raise NetlistError(f"line {number}: an instance needs nodes and a model: {line}")
                self.instances.append((fields[0], words[:-1], words[-1], parameters))
            else:
                raise NetlistError(f"line {number}: not read: {line}")
        if self.name is None:
            raise NetlistError("no subcircuit in the netlist")
        if not ended:
            raise NetlistError(f"subcircuit {self.name} has no .ends")

    def devices(self, model):
        return [(name, nodes, parameters) for name, nodes, kind, parameters in self.instances if kind == model]


class Network:
    """The netlist's resistors as a conductance matrix."""

    def __init__(self, resistors):
        self.index = {}
        rows, columns, conductances = [], [], []
        for a, b, ohms in resistors:
            i, j = self.node(a), self.node(b)
            if i == j:
                continue
            rows += [i, j, i, j]
            columns += [i, j, j, i]
            g = 1.0 / ohms
            conductances += [g, g, -g, -g]
        size = len(self.index)
        self.matrix = coo_matrix((conductances, (rows, columns)), shape=(size, size)).tocsr()
        self.parts = connected_components(self.matrix, directed=False)[1] if size else np.zeros(0, int)

    def node(self, name):
        return self.index.setdefault(name, len(self.index))

    def resistance(self, sources, sinks):
        """Resistance from the nodes of sources, joined, to the nodes of sinks, joined.

        Raises NetlistError where a node has no resistor or no resistive path
        joins the two sets.
        """
        sources, sinks = set(sources), set(sinks)
        if not sources or not sinks:
            raise NetlistError("a resistance needs nodes at both ends")
        if sources & sinks:
            raise NetlistError(f"nodes at both ends: {sorted(sources & sinks)}")
        for node in sources | sinks:
            if node not in self.index:
                raise NetlistError(f"node {node} has no resistor")
        part = self.parts[self.index[next(iter(sources))]]
        stray = [node for node in sources | sinks if self.parts[self.index[node]] != part]
        if stray:
            raise NetlistError(f"no resistive path joins {sorted(stray)} to {sorted(sources)[0]}")

        # Keep the connected part, join the sinks as ground and the sources as
        # one node, inject one ampere there and read its voltage.
        members = np.flatnonzero(self.parts == part)
        sink_ids = {self.index[node] for node in sinks}
        source_ids = {self.index[node] for node in sources}
        free = [m for m in members if m not in sink_ids and m not in source_ids]
        order = {m: n + 1 for n, m in enumerate(free)}
        for m in source_ids:
            order[m] = 0
        size = len(free) + 1
        sub = self.matrix[members][:, members].tocoo()
        keep = [(order[members[i]], order[members[j]], g) for i, j, g in zip(sub.row, sub.col, sub.data)
                if members[i] not in sink_ids and members[j] not in sink_ids]
        if not keep:
            raise NetlistError("the sources touch no resistor outside the sinks")
        i, j, g = zip(*keep)
        reduced = coo_matrix((g, (i, j)), shape=(size, size)).tocsc()
        current = np.zeros(size)
        current[0] = 1.0
        voltage = spsolve(reduced, current)
        if not np.all(np.isfinite(voltage)):
            raise NetlistError("the network's solution is not finite")
        return float(voltage[0])
