# ------------------------------------------------------------------------------
# deck.py    Decks of the command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from . import MeasurementError

ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|unable to open|"
                    r"no such command|undefined parameter|too (few|many) parameters", re.I | re.M)
COSIM = re.compile(r'(?im)^(\.model\b.*\bivlng\b.*sim_args\s*=\s*\[\s*")([^"]+)(")')


def expand(path, root, seen=()):
    """The file with the project's own .include lines read in and $ROOT replaced."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        target = match and (Path(root) / match[1] if not Path(match[1]).is_absolute() else Path(match[1]))
        if match and target.is_file() and Path(root) in target.resolve().parents:
            lines.append(f"* from {match[1]}")
            lines.extend(expand(target, root, (*seen, path)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")


def defined_cells(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return [name.lower() for name in SUBCKT.findall(text)]


def drop_cells(text, names):
    """The text without its own definitions of the named subcircuits."""
    names = {name.lower() for name in names}
    kept, skipping = [], None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if skipping is None and head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = words[1].lower()
        elif skipping is not None and head == ".ends":
            skipping = None
        elif skipping is None:
            kept.append(line)
    if skipping is not None:
        raise MeasurementError(f"subcircuit {skipping} has no '.ends'")
    return "\n".join(kept) + "\n"


def check_single_definitions(text):
    """Raise if any subcircuit is defined more than once."""
    seen = set()
    for name in defined_cells(text):
        if name in seen:
            raise MeasurementError(f"subcircuit {name} is defined twice in the deck")
        seen.add(name)


def link_cosim(text, folder):
    """Point each Icarus model at a link in the run folder, because ngspice lowers the case of sim_args."""
    count = 0

    def replace(match):
        nonlocal count
        target = Path(match[2])
        if not target.is_file():
            raise MeasurementError(f"{target}: no such compiled logic (build it with make)")
        place = Path(folder) / f"cosim{count}.vvp"
        count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(target.resolve())
        return f"{match[1]}./{place.name}{match[3]}"

    return COSIM.sub(replace, text)


def run(deck, folder, name):
    """Run ngspice on the deck in the folder; raise on any sign of a failed simulation."""
    folder = Path(folder)
    source = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    source.write_text(deck)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", source.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}, see {log}")
    found = ERRORS.search(text)
    if found:
        raise MeasurementError(f"ngspice: '{found.group(0).strip()}' in {log}")
    return text


# ------------------------------------------------------------------------------
# Run folders and logs
# ------------------------------------------------------------------------------

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

RUSAGE = {
    "cpu_s":      r"Total analysis time \(seconds\)",
    "points":     r"Transient timepoints",
    "accepted":   r"Accepted timepoints",
    "rejected":   r"Rejected timepoints",
    "iterations": r"Transient iterations",
}


def header_value(text, name):
    """The last value that the header gives a parameter."""
    found = re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        raise MeasurementError(f"the header does not set {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasurementError(f"the header sets {name} to '{found[-1]}'") from None


def use_spiceinit(out):
    """ngspice settings for the simulations that this process starts."""
    init = Path(out) / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(init)


def run_inputs(run):
    """Header and netlist of a sign-off run folder, and the supply that the header sets."""
    source = Path(run).resolve()
    header, netlist = source / "header.spice", source / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    return header, netlist, header_value(header.read_text(errors="replace"), "vdd")


def rusage(log_text):
    """Figures of ngspice's rusage; the last of each counts."""
    found = {}
    for name, label in RUSAGE.items():
        values = re.findall(rf"(?m)^\s*{label}\s*=\s*([0-9.eE+-]+)\s*$", log_text)
        if not values:
            raise MeasurementError(f"the log gives no '{label.replace(chr(92), '')}'")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise MeasurementError(f"'{values[-1]}' is not a number for {name}") from None
    if found["accepted"] + found["rejected"] != found["points"]:
        raise MeasurementError("accepted and rejected time points do not add up to the time points")
    return found
