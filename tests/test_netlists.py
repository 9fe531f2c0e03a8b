import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from filter import spice_lines  # noqa: E402

CELLS = Path(__file__).resolve().parent.parent / "cells"
KIT_PREFIX = "sky130_fd_pr__"

# elements that the IP must not hold, by ngspice's first letter
IDEAL = {
    "v": "ideal voltage source", "i": "ideal current source",
    "e": "controlled source", "f": "controlled source", "g": "controlled source", "h": "controlled source",
    "b": "behavioural source",
    "s": "switch", "w": "switch",
    "t": "transmission line", "o": "transmission line", "u": "transmission line", "y": "transmission line",
    "p": "transmission line",
    "a": "code model", "n": "code model",
}
KIT_ONLY = set("rdmlkjqz")


class NetlistError(ValueError):
    pass


# PARSING

def subcircuits(paths):
    """name -> list of (instance, words) of every subcircuit in the files; anything outside a subcircuit,
    a nested or repeated definition, an include or a missing .ends is an error."""
    if not paths:
        raise NetlistError("no netlist files")
    cells = {}
    for path in paths:
        current = None
        for text in spice_lines(Path(path).read_text()):
            words = text.lower().split()
            where = f"{path}: {text[:60]}"
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"{where}: nested or unnamed subcircuit")
                if words[1] in cells:
                    raise NetlistError(f"{where}: subcircuit {words[1]} defined twice")
                current = cells[words[1]] = []
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends with no subcircuit")
                current = None
            elif current is None:
                raise NetlistError(f"{where}: {words[0]} outside a subcircuit")
            elif words[0].startswith("."):
                if words[0] != ".param":
                    raise NetlistError(f"{where}: {words[0]} inside a subcircuit")
            else:
                current.append((words[0], words[1:], where))
        if current is not None:
            raise NetlistError(f"{path}: subcircuit with no .ends")
    return cells


def top_cells(cells):
    """The subcircuits that no other one instantiates."""
    used = {instance_cell(words, where) for body in cells.values()
            for name, words, where in body if name.startswith("x")}
    return sorted(set(cells) - used)


def instance_cell(words, where):
    positional = [word for word in words if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance with no nets or no cell")
    return positional[-1]


# CHECK

def ideal_elements(cells, top, path=None, stack=()):
    """"PATH: KIND" for every element below top that is not a kit device or a wire-load capacitor,
    one for each placement."""
    if top in stack:
        raise NetlistError(f"{top} instantiates itself")
    path = path or top
    found = []
    for name, words, where in cells[top]:
        letter = name[0]
        if letter == "x":
            cell = instance_cell(words, where)
            if cell in cells:
                found += ideal_elements(cells, cell, f"{path}.{name}", stack + (top,))
            elif not cell.startswith(KIT_PREFIX):
                raise NetlistError(f"{where}: {cell} is neither a project cell nor a kit device")
        elif letter in IDEAL:
            found.append(f"{path}.{name}: {IDEAL[letter]}")
        elif letter in KIT_ONLY:
            if not any(word.startswith(KIT_PREFIX) for word in words):
                found.append(f"{path}.{name}: element with no kit model")
        elif letter != "c":
            raise NetlistError(f"{where}: unknown element {name}")
    return found


# THE IP

def test_ip_holds_no_ideal_elements():
    """The drawn sections are read as their schematics, which LVS holds their extracted netlists to."""
    cells = subcircuits(sorted(CELLS.glob("*.spice")))
    tops = top_cells(cells)
    assert "bakshift" in tops
    found = [line for top in tops for line in ideal_elements(cells, top)]
    assert not found, "\n".join(found)


# KNOWN ANSWERS

def netlist(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


HIERARCHY = """* three levels
.subckt top a b vdd vss
xmid a b vdd vss mid
xmid2 a b vdd vss mid
cwire a vss 20f
.ends top
.subckt mid a b vdd vss
xleaf a b vdd vss leaf
bsense b vss v=v(a)
.ends mid
.subckt leaf a b vdd vss
xm1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ a real device
+ ad=0.29 as=0.29
vprobe a b dc 0
.ends leaf
"""


def test_every_placement_is_named_by_its_path(tmp_path):
    cells = subcircuits([netlist(tmp_path, HIERARCHY)])
    assert top_cells(cells) == ["top"]
    assert sorted(ideal_elements(cells, "top")) == [
        "top.xmid.bsense: behavioural source", "top.xmid.xleaf.vprobe: ideal voltage source",
        "top.xmid2.bsense: behavioural source", "top.xmid2.xleaf.vprobe: ideal voltage source"]


CLEAN = """.subckt block a b vdd vss
xm1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xr1 a b vss sky130_fd_pr__res_high_po w=0.35 l=40
rpoly a b vss sky130_fd_pr__res_high_po w=0.35 l=40
cwire a vss 20f
.ends block
"""


def test_a_block_of_kit_devices_and_wire_loads_passes(tmp_path):
    assert ideal_elements(subcircuits([netlist(tmp_path, CLEAN)]), "block") == []


@pytest.mark.parametrize("line, kind", [
    ("vbase a b dc 0", "ideal voltage source"), ("iload a vss 1u", "ideal current source"),
    ("egain a vss b vss 10", "controlled source"), ("fmirror a vss vbase 1", "controlled source"),
    ("gconv a vss b vss 1m", "controlled source"), ("hsense a vss vbase 1k", "controlled source"),
    ("bnl a vss i=v(b)**2", "behavioural source"), ("sswitch a b vdd vss sw1", "switch"),
    ("wswitch a b vbase sw2", "switch"), ("tline a vss b vss z0=50 td=1n", "transmission line"),
    ("oline a vss b vss lossy", "transmission line"), ("uline a b vss rcline l=1u", "transmission line"),
    ("ybus a vss b vss txl", "transmission line"), ("agate [a] [b] inverter", "code model"),
    ("nmodel a b bakshift_model", "code model"), ("rideal a b 1k", "element with no kit model"),
    ("lideal a b 1n", "element with no kit model"), ("zfet a b c mes", "element with no kit model")])
def test_each_kind_of_ideal_element_is_found(tmp_path, line, kind):
    cells = subcircuits([netlist(tmp_path, CLEAN.replace("cwire", f"{line}\ncwire"))])
    assert ideal_elements(cells, "block") == [f"block.{line.split()[0]}: {kind}"]


# GARBLED INPUTS

@pytest.mark.parametrize("text", [
    "+ a b\n.subckt block a\n.ends block\n",
    "xm1 a b sky130_fd_pr__nfet_01v8\n",
    ".subckt block a\ncwire a vss 1f\n",
    ".subckt block a\n.include other.spice\n.ends block\n",
    ".subckt block a\n.subckt inner a\n.ends inner\n.ends block\n",
    ".subckt block a\n.ends block\n.subckt block a\n.ends block\n",
    ".ends block\n",
    ".subckt block a\n9cap a vss 1f\n.ends block\n"])
def test_garbled_netlists_fail(tmp_path, text):
    with pytest.raises(NetlistError):
        ideal_elements(subcircuits([netlist(tmp_path, text)]), "block")


@pytest.mark.parametrize("line", ["xfloat a b missing_cell", "xnone a", "xself a block"])
def test_unresolved_instances_fail(tmp_path, line):
    cells = subcircuits([netlist(tmp_path, CLEAN.replace("cwire", f"{line}\ncwire"))])
    with pytest.raises(NetlistError):
        ideal_elements(cells, "block")


def test_missing_files_fail(tmp_path):
    with pytest.raises(NetlistError):
        subcircuits([])
    with pytest.raises(FileNotFoundError):
        subcircuits([tmp_path / "missing.spice"])
