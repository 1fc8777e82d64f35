# ------------------------------------------------------------------------------
# test_layout.py    Repeatable extractions of the drawn cells
# ------------------------------------------------------------------------------

import os
import random
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ORDER_SCRIPT = ROOT / "layout" / "netlist_order.tcl"
CASE = ROOT / "tests" / "cases" / "layout_extraction.spice"

# Same order as the Makefile, since integrator1 reads the other two cells
CELLS = ["bootstrap_switch", "ota1", "integrator1"]
EXTRACTED = ["bootstrap_switch", "integrator1"]

DRIVER = """\
source [lindex $argv 0]
fconfigure stdout -translation lf
puts -nonewline [canonical_extraction [read stdin]]
"""


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def order(text, folder):
    driver = folder / "order.tcl"
    driver.write_text(DRIVER)
    return subprocess.run(["tclsh", str(driver), str(ORDER_SCRIPT)], input=text,
                          capture_output=True, text=True, timeout=60)


def canonical(text, folder):
    result = order(text, folder)
    assert result.returncode == 0, result.stderr
    return result.stdout


def split(text):
    """Header, elements (each with its continuation and comment lines) and tail."""
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    start += 1
    while lines[start].startswith("+"):
        start += 1
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    elements = []
    for line in lines[start:end]:
        if line[0] in "XC":
            elements.append([line])
        else:
            elements[-1].append(line)
    return lines[:start], elements, lines[end:]


def contents(elements):
    """Multiset of elements without their names."""
    return Counter((group[0][0], group[0].split(" ", 1)[1], *group[1:]) for group in elements)


def join(header, elements, tail):
    return "\n".join(header + [line for group in elements for line in group] + tail)


# ------------------------------------------------------------------------------
# Ordering
# ------------------------------------------------------------------------------

def test_elements_sorted_and_renumbered(tmp_path):
    header, elements, tail = split(canonical(CASE.read_text(), tmp_path))
    firsts = [group[0] for group in elements]

    assert firsts[0] == ("X0 S1Y P1 S1B VDD sky130_fd_pr__pfet_01v8 "
                         "ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15")
    assert firsts[7] == "X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=3.8 w=3.8"
    assert elements[10] == ["X10 XBSN_bot VDD sky130_fd_pr__diode_pw2nd_05v5 perim=30.0 area=50.0 rs_int=0",
                            "**devattr s=4648312,8644 d=4648312,8644"]
    assert firsts[14] == "X14 XOTA_zerop XOTA_stagep VSS sky130_fd_pr__res_high_po_0p35 l=8"
    assert firsts[15] == "C0 OUTN VDD 6.75315f"
    assert firsts[-1] == "C15 XBSP_top XBSP_hold 0.01908f"

    devices = [line for line in firsts if line.startswith("X")]
    capacitors = [line for line in firsts if line.startswith("C")]
    assert [line.split()[0] for line in devices] == [f"X{index}" for index in range(15)]
    assert [line.split()[0] for line in capacitors] == [f"C{index}" for index in range(16)]
    for group in (devices, capacitors):
        rests = [line.split(" ", 1)[1] for line in group]
        assert rests == sorted(rests)


def test_elements_and_header_kept(tmp_path):
    text = CASE.read_text()
    header, elements, tail = split(text)
    out_header, out_elements, out_tail = split(canonical(text, tmp_path))

    assert out_header == header
    assert out_tail == tail
    assert len(out_elements) == len(elements) == 31
    assert contents(out_elements) == contents(elements)


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_shuffled_and_renamed_gives_same_bytes(tmp_path, seed):
    text = CASE.read_text()
    header, elements, tail = split(text)
    generator = random.Random(seed)

    shuffled = [list(group) for group in elements]
    generator.shuffle(shuffled)
    numbers = generator.sample(range(10000), len(shuffled))
    for group, number in zip(shuffled, numbers):
        kind, rest = group[0].split(" ", 1)
        group[0] = f"{kind[0]}{number} {rest}"
    changed = join(header, shuffled, tail)
    assert changed != text

    assert canonical(changed, tmp_path) == canonical(text, tmp_path)


def test_canonical_netlist_is_a_fixed_point(tmp_path):
    once = canonical(CASE.read_text(), tmp_path)
    assert canonical(once, tmp_path) == once


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(".ends\n", ""), "blank line before the end"),
    (lambda text: text.replace("\n.ends\n\n", ""), "no complete subcircuit"),
    (lambda text: text.replace("C7 P1 TLB 0\n", "R7 P1 TLB 10\n"), "unexpected line"),
    (lambda text: text.replace("\nX0 ", "\n**devattr s=1\nX0 "), "unexpected line"),
    (lambda text: text + ".subckt other A B\n.ends\n", "more than one subcircuit"),
    (lambda text: "", "no complete subcircuit"),
])
def test_garbled_extraction_fails(tmp_path, damage, message):
    result = order(damage(CASE.read_text()), tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


# ------------------------------------------------------------------------------
# Layout builds
# ------------------------------------------------------------------------------

def build(folder):
    magic = shutil.which("magic")
    assert magic, "magic is not on the PATH"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"{rcfile}: no such file"

    folder.mkdir()
    for cell in CELLS:
        log = folder / f"{cell}.log"
        with open(log, "w") as output:
            subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout" / f"{cell}.tcl")],
                           cwd=folder, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                           timeout=600)
        layout = folder / f"{cell}.mag"
        assert layout.is_file() and layout.stat().st_size > 0, \
            f"{cell}: no layout written\n" + "\n".join(log.read_text().splitlines()[-20:])


def test_layouts_extract_byte_for_byte(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    build(first)
    build(second)

    for cell in EXTRACTED:
        one = (first / f"{cell}.extracted.spice").read_bytes()
        two = (second / f"{cell}.extracted.spice").read_bytes()
        assert f".subckt {cell} ".encode() in one
        assert one == two, f"{cell}: extractions differ between two builds"

    names = sorted(path.name for path in first.glob("*.mag"))
    assert names == sorted(path.name for path in second.glob("*.mag"))
    assert len(names) > len(CELLS)
