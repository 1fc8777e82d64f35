# ------------------------------------------------------------------------------
# deck.py    Decks of the command benches
# ------------------------------------------------------------------------------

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
