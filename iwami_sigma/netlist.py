# ------------------------------------------------------------------------------
# netlist.py    Flattened kit devices of a SPICE deck
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from . import MeasurementError

GROUND = {"0", "gnd"}
TERMINALS = {"nfet": 4, "pfet": 4, "diode": 2, "cap": 2, "res": 3}


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple

    @property
    def kind(self):
        for kind in TERMINALS:
            if f"__{kind}" in self.model:
                return kind
        return "other"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation with nothing to continue: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _words(line):
    return [word for word in re.split(r"\s+", line.lower()) if word]


def read(paths, root=None):
    """Subcircuits and top-level instance lines of the given files, in order, with .include followed.

    An include is looked for beside its file and then under root, as ngspice's sourcepath does.
    The first definition of a subcircuit is kept, so a cell's extracted netlist given ahead of a
    deck stands in for the schematic that the deck includes."""
    subcircuits, top, stack = {}, [], []
    queue = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such netlist")
        queue.extend((path.parent, line) for line in _logical_lines(path.read_text(errors="replace")))
    while queue:
        folder, line = queue.pop(0)
        words = _words(line)
        head = words[0]
        if head.startswith(".inc"):
            name = Path(line.split()[1].strip("'\""))
            places = [name] if name.is_absolute() else [folder / name] + ([Path(root) / name] if root else [])
            target = next((place for place in places if place.is_file()), None)
            if "sky130a" in str(name).lower():
                continue
            if target is None:
                raise MeasurementError(f"include {name} not found")
            queue[0:0] = [(target.parent, more) for more in _logical_lines(target.read_text(errors="replace"))]
        elif head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            stack.append((words[1], ports, []))
        elif head == ".ends":
            if not stack:
                raise MeasurementError(f"'.ends' without '.subckt'")
            name, ports, body = stack.pop()
            subcircuits.setdefault(name, (ports, body))
        elif head[0] in "xmdrc" and not head.startswith("."):
            (stack[-1][2] if stack else top).append(words)
    if stack:
        raise MeasurementError(f"subcircuit {stack[-1][0]} has no '.ends'")
    return subcircuits, top


def _instance_nodes(words, subcircuits):
    """Nodes and cell name of an X line, whose cell is the last word before the first parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MeasurementError(f"instance {words[0]} names no cell")
    return plain[:-1], plain[-1]


def devices(paths, root=None):
    """Every kit device of the deck, with its nodes named as ngspice names them."""
    subcircuits, top = read(paths, root)
    found = []

    def walk(lines, path, mapping):
        for words in lines:
            if not words[0].startswith("x"):
                continue
            nodes, cell = _instance_nodes(words, subcircuits)
            nodes = [mapping.get(node, node if node in GROUND or not path else f"{path}.{node}") for node in nodes]
            name = f"{path}.{words[0]}" if path else words[0]
            if cell in subcircuits and not cell.startswith("sky130_fd_pr__"):
                ports, body = subcircuits[cell]
                if len(ports) != len(nodes):
                    raise MeasurementError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
                walk(body, name, dict(zip(ports, nodes)))
            elif cell.startswith("sky130_fd_pr__"):
                found.append(Device(name, cell, tuple(nodes)))
            else:
                raise MeasurementError(f"{name}: no subcircuit {cell}")

    walk(top, "", {})
    for device in found:
        need = TERMINALS.get(device.kind)
        if need and len(device.nodes) != need:
            raise MeasurementError(f"{device.name}: {len(device.nodes)} nodes for a {device.kind}")
    return found


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Write .save lines for every terminal of the kit devices of a deck.")
    parser.add_argument("files", nargs="+", help="cell files, then the deck")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        found = devices(arguments.files, arguments.root)
    except MeasurementError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    nodes = sorted({node for device in found for node in device.nodes} - GROUND)
    if not nodes:
        print("netlist: no device terminals", file=sys.stderr)
        return 1
    print("* Generated by python3 -m iwami_sigma.netlist; rebuilt by make.")
    for start in range(0, len(nodes), 8):
        print(".save " + " ".join(f"v({node})" for node in nodes[start:start + 8]))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
