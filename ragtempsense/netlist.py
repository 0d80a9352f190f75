"""Read hand-written or extracted SPICE subcircuits and flatten them to kit devices."""

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")


@dataclass(frozen=True)
class Mosfet:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def polarity(self):
        return MOS_MODEL.match(self.model).group(1)

    @property
    def probe(self):
        """The BSIM4 instance inside the kit's wrapper subcircuit."""
        return f"m.{self.path}.m{self.model}"


def logical_lines(text):
    """Join continuation lines and drop comments, lower-casing like ngspice."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(texts):
    """Map each subcircuit name to (ports, instance lines)."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"nested .subckt in {current[0]}")
                ports = [w for w in words[2:] if "=" not in w]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and not words[0].startswith("."):
                current[2].append(words)
    if current is not None:
        raise ValueError(f"unterminated .subckt {current[0]}")
    return subcircuits


def namer(path, nets=None):
    """Name a subcircuit's nets from the top: ports by the nets they meet, ground as 0."""
    nets = nets or {}

    def name(net):
        if net in nets:
            return nets[net]
        if net in ("0", "gnd"):
            return "0"
        return f"{path}.{net}" if path else net

    return name


def flatten(subcircuits, top, path="", nets=None, ports=None):
    """List every kit MOSFET under top with its nets named from the top.

    Nets that cross a subcircuit boundary below the top are added to ports when given.
    """
    if top not in subcircuits:
        raise ValueError(f"subcircuit {top} is not defined")
    body = subcircuits[top][1]
    name = namer(path, nets)
    devices = []

    for words in body:
        if not words[0].startswith("x"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1]
        pins = nodes[:-1]
        inner = f"{path}.{words[0]}" if path else words[0]
        if MOS_MODEL.match(model):
            if len(pins) != 4:
                raise ValueError(f"{inner}: a MOSFET needs four nets")
            devices.append(Mosfet(inner, model, *[name(p) for p in pins]))
        elif model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(pins):
                raise ValueError(f"{inner}: {len(pins)} nets for {len(inner_ports)} ports of {model}")
            mapping = {port: name(pin) for port, pin in zip(inner_ports, pins)}
            if ports is not None:
                ports.update(mapping.values())
            devices += flatten(subcircuits, model, inner, mapping, ports)
    return devices


def read_files(paths):
    return read_subcircuits(Path(p).read_text() for p in paths)
