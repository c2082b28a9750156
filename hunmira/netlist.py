# ----------------------------------------------------------------------------
# netlist.py: subcircuits and devices found by their terminals
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if " $" in raw else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} in {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            cells[current.name] = current
            current = None
        elif current is not None and keyword[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"instance without nodes: {line!r}")
            current.devices.append(Device(words[0], positional[:-1], positional[-1]))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return cells


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    return parse(path.read_text())


def by_terminals(cell, drain, gate, source):
    """Devices of a cell with these drain, gate and source nets, in either
    diffusion order, as (device, orientation), orientation -1 where drain
    and source were written the other way round. None stands for any net."""

    def fits(net, wanted):
        return wanted is None or net.upper() == wanted.upper()

    found = []
    for device in cell.devices:
        if len(device.nodes) < 3:
            continue
        d, g, s = device.nodes[:3]
        if not fits(g, gate):
            continue
        if fits(d, drain) and fits(s, source):
            found.append((device, 1))
        elif fits(s, drain) and fits(d, source):
            found.append((device, -1))
    return found
