"""SPICE subcircuits read, flattened and cut open at gate terminals for loop probes."""

import os
import re
from dataclasses import dataclass, field

GROUND = "0"

# node count of each element letter; x is found from its parameters
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "m": 4}


@dataclass
class Element:
    name: str
    nodes: list
    rest: list   # model or value, then parameters

    @property
    def letter(self):
        return self.name[0]

    @property
    def model(self):
        return self.rest[0] if self.rest else ""

    def is_mosfet(self):
        return self.letter == "m" or (self.letter == "x" and "fet" in self.model)

    def line(self):
        return " ".join([self.name] + self.nodes + self.rest)


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for element in self.elements:
            found.update(element.nodes)
        return found

    def text(self):
        lines = [f".subckt {self.name} " + " ".join(self.ports)]
        lines += [element.line() for element in self.elements]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def _logical_lines(text, source):
    """Lines with continuations joined, comments dropped and everything in lower case."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(" $", 1)[0].split("\t$", 1)[0].strip()
        if line.startswith("$"):
            line = ""
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line.lower())
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{source}:{number}: continuation without a line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line))
    return joined


def _element(tokens, where):
    name = tokens[0]
    letter = name[0]
    if letter == "x":
        positional = [t for t in tokens[1:] if "=" not in t]
        if len(positional) < 2:
            raise ValueError(f"{where}: instance {name} has no subcircuit name")
        count = len(positional) - 1
    elif letter in NODE_COUNT:
        count = NODE_COUNT[letter]
    else:
        raise ValueError(f"{where}: element {name} is of a kind this reader does not take")
    if letter in "eg":
        words = [t.split("=")[0].split("(")[0].split("{")[0] for t in tokens[3:6]]
        if any(w in ("poly", "value", "table", "vol", "cur", "") for w in words):
            raise ValueError(f"{where}: controlled source {name} is not a linear one")
    if len(tokens) < count + 2:
        raise ValueError(f"{where}: element {name} is cut short")
    nodes = tokens[1:count + 1]
    rest = tokens[count + 1:]
    if any("=" in node for node in nodes):
        raise ValueError(f"{where}: element {name} has a parameter where a node belongs")
    return Element(name, nodes, rest)


def parse(text, source="netlist", folder=None):
    """Every subcircuit in the text, by name. .include lines are read from folder."""
    library = {}
    current = None
    for number, line in _logical_lines(text, source):
        where = f"{source}:{number}"
        tokens = line.split()
        card = tokens[0]
        if card == ".subckt":
            if current is not None:
                raise ValueError(f"{where}: subcircuit {tokens[1]} opens inside {current.name}")
            ports = [t for t in tokens[2:] if "=" not in t]
            if len(ports) != len(tokens) - 2:
                raise ValueError(f"{where}: subcircuit {tokens[1]} has parameters")
            current = Subckt(tokens[1], ports)
        elif card == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends without .subckt")
            if current.name in library:
                raise ValueError(f"{where}: subcircuit {current.name} is defined twice")
            library[current.name] = current
            current = None
        elif card in (".include", ".inc"):
            if folder is None:
                raise ValueError(f"{where}: .include with no folder to read it from")
            path = os.path.join(folder, tokens[1].strip("\"'"))
            for name, subckt in read(path).items():
                if name in library:
                    raise ValueError(f"{where}: subcircuit {name} is defined twice")
                library[name] = subckt
        elif card == ".end":
            break
        elif card.startswith("."):
            raise ValueError(f"{where}: card {card} is not taken here")
        elif current is None:
            raise ValueError(f"{where}: element outside a subcircuit")
        else:
            current.elements.append(_element(tokens, where))
    if current is not None:
        raise ValueError(f"{source}: subcircuit {current.name} has no .ends")
    return library


def read(path):
    with open(path) as handle:
        text = handle.read()
    return parse(text, source=path, folder=os.path.dirname(os.path.abspath(path)))


def child_name(instance, name):
    """Name of an element of an instance once flattened: its letter, the instance, its own name."""
    return f"{name[0]}_{instance}_{name}"


def flatten(library, name):
    """The subcircuit with every instance of another subcircuit in the library expanded.

    Inner nets are named as signoff names those of an extracted layout (xota/gcasp becomes
    xota_gcasp), so one probe list serves the schematic and the drawn stage.
    """
    top = library[name]
    flat = Subckt(top.name, list(top.ports))
    for element in top.elements:
        if element.letter != "x" or element.model not in library:
            flat.elements.append(Element(element.name, list(element.nodes), list(element.rest)))
            continue
        child = flatten(library, element.model)
        if len(child.ports) != len(element.nodes):
            raise ValueError(f"{element.name} gives {len(element.nodes)} nodes to "
                             f"{child.name}, which has {len(child.ports)} ports")
        if any("=" in token for token in element.rest[1:]):
            raise ValueError(f"{element.name} passes parameters to {child.name}")
        binding = dict(zip(child.ports, element.nodes))
        for inner in child.elements:
            nodes = [binding.get(n, n if n == GROUND else f"{element.name}_{n}")
                     for n in inner.nodes]
            flat.elements.append(Element(child_name(element.name, inner.name), nodes,
                                         list(inner.rest)))
    names = [element.name for element in flat.elements]
    if len(set(names)) != len(names):
        raise ValueError(f"flattening {name} gave two elements the same name")
    return flat


def _gate_indices(element):
    if element.is_mosfet():
        return [1]
    if element.letter in "eg":
        return [2, 3]
    return []


def split_net(subckt, net, gate_net, also=()):
    """A copy with the gate terminals on net moved to gate_net, and the count moved.

    Gate terminals are MOSFET gates and the controlling inputs of linear controlled sources.
    Elements named in also move every terminal they have on net, to load the gate side.
    """
    nets = subckt.nets()
    if net not in nets:
        raise ValueError(f"{subckt.name} has no net {net}")
    if gate_net in nets:
        raise ValueError(f"{subckt.name} already has a net {gate_net}")
    pieces = sorted(n for n in nets if n.startswith(net + "__"))
    if pieces:
        raise ValueError(f"net {net} is in resistive pieces ({pieces[0]}), "
                         f"and only whole nets are split")
    also = set(also)
    unknown = also - {element.name for element in subckt.elements}
    if unknown:
        raise ValueError(f"{subckt.name} has no element {sorted(unknown)[0]}")
    moved = 0
    result = Subckt(subckt.name, list(subckt.ports))
    for element in subckt.elements:
        nodes = list(element.nodes)
        indices = range(len(nodes)) if element.name in also else _gate_indices(element)
        for index in indices:
            if nodes[index] == net:
                nodes[index] = gate_net
                moved += 1
        result.elements.append(Element(element.name, nodes, list(element.rest)))
    if moved == 0:
        raise ValueError(f"no gate terminal of {subckt.name} is on net {net}")
    return result, moved


def expose(subckt, nets, name):
    """A copy named name with inner nets added to its ports, in the order given."""
    present = subckt.nets()
    for net in nets:
        if net not in present:
            raise ValueError(f"{subckt.name} has no net {net}")
        if net in subckt.ports:
            raise ValueError(f"net {net} is already a port of {subckt.name}")
    if len(set(nets)) != len(nets):
        raise ValueError("a net is exposed twice")
    return Subckt(name, subckt.ports + list(nets), list(subckt.elements))


def resolve(subckt, candidates):
    """The first of the candidate names that is a net of the subcircuit."""
    present = subckt.nets()
    for candidate in candidates:
        if candidate.lower() in present:
            return candidate.lower()
    raise ValueError(f"{subckt.name} has none of the nets {', '.join(candidates)}")
