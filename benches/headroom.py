#!/usr/bin/env python3
"""Smallest VDS - VDSat of every MOS of the whole filter, at the end of a power-up transient."""

import re
from pathlib import Path

import numpy as np

from filter import SECTIONS, BenchError, TOP, Filter, condition, filter_fixture, report, run, spice_lines

MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}

# Bit switches carry no current, and start-up devices are off or in triode once the reference is up.
NOT_SATURATED = re.compile(r"^xtrim\.(xs\d|xo\d|xkick|xkickup\d|xdetect)\.|^xbias\.(xstart|xsense|xsup)\.")
OFF_AMPS = 1e-9
RAMP = 1e-6
STOP = 10e-6


def subcircuits(paths):
    """Every subcircuit of the files, as name -> list of (instance, cell)."""
    cells, current = {}, None
    for path in paths:
        for line in spice_lines(Path(path).read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = cells.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() == "x":
                cell = [word for word in words[1:] if "=" not in word][-1]
                current.append((words[0].lower(), cell))
    return cells


def devices(cells, cell, path):
    for instance, child in cells.get(cell, []):
        if child in MOS:
            prefix = "n" if "nfet" in child else "p"
            yield prefix, f"m.{path}.{instance}.m{child}"
        else:
            yield from devices(cells, child, f"{path}.{instance}")


def main():
    point = condition()
    cells = subcircuits([point["netlist"], *SECTIONS, TOP])
    mosfets = list(devices(cells, "bakshift", "xdut"))
    if len(mosfets) < 1000:
        raise BenchError(f"only {len(mosfets)} MOS found in the netlist")

    dut = Filter(point, "bakshift headroom", filter_fixture(point, supply=f"pwl(0 0 {RAMP:g} 1.8)"))
    code = int(float(point.get("code") or 0))
    dut.set_condition(point["temp"], point["vdd"])
    dut.power_up(RAMP, code, RAMP)
    names = [f"@{name}[{quantity}]" for _, name in mosfets for quantity in ("vds", "vdsat", "id")]
    dut.transient(10e-9, STOP, 50e-9, names)

    margins, exempt = [], []
    for kind, name in mosfets:
        vds = np.real(dut.sim.vector(f"@{name}[vds]"))[-1]
        vdsat = np.real(dut.sim.vector(f"@{name}[vdsat]"))[-1]
        current = np.real(dut.sim.vector(f"@{name}[id]"))[-1]
        short = name.removeprefix("m.xdut.")
        if NOT_SATURATED.match(short) or abs(current) < OFF_AMPS:
            exempt.append(short)
            continue
        margins.append((abs(vds) - abs(vdsat), short))
    print(f"{len(exempt)} switches, start-up devices and devices carrying under {OFF_AMPS:g} A are not counted")
    margins.sort()
    for margin, name in margins[:12]:
        print(f"{margin * 1e3:8.1f} mV  {name}")
    worst_by_block = {}
    for margin, name in margins:
        block = re.sub(r"_\d+", "", name.split(".msky130")[0])
        worst_by_block.setdefault(block, margin)
    for block, margin in sorted(worst_by_block.items(), key=lambda item: item[1])[:40]:
        print(f"{margin * 1e3:8.1f} mV  worst of {block}")
    report("min_headroom_mv", margins[0][0] * 1e3)
    dut.close()


if __name__ == "__main__":
    run(main)
