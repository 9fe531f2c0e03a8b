#!/usr/bin/env python3
"""Smallest VDS - VDSat of every MOS of the whole filter, at the end of a power-up transient."""

import re
from pathlib import Path

import numpy as np

from filter import BITS, BenchError, TOP, Filter, condition, filter_fixture, report, run, spice_lines

MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
       "sky130_fd_pr__pfet_01v8_lvt"}
# extracted devices are numbered, not named
EXTRACTED = re.compile(r"^x\d+$")

# Bit switches carry no current, and start-up devices are off or in triode once the reference is up.
NOT_SATURATED = re.compile(r"^xtrim\.(xs\d|xo\d|xkick|xkickup\d|xdetect)\.|^xbias\.(xstart|xsense|xsup)\.")
OFF_AMPS = 1e-9
# node 2's I-path CMFB input pair and a unit tail, by schematic name or, extracted, by group and nets (d g s b):
# the pair shares the net xcmi_tail, and a unit tail's drain is a net of its unit, not one of the CMFB amplifiers
# (whose bias device has the same size and gate)
PAIR = (re.compile(r"^m\.xdut\.xs2\.xcmi\.xm[12]\."),
        re.compile(r"^section2 nfet_01v8 W=1 L=0.5 gate \S+ nets .*\bxcmi_tail\b"))
TAIL = (re.compile(r"^m\.xdut\.xs2\.xig1_\d+\.xm3\."),
        re.compile(r"^section2 nfet_01v8 W=10 L=4 gate vbn nets (?!xcm)\S+ vbn vss vss$"))
RAMP = 1e-6
STOP = 10e-6


def subcircuits(paths):
    """Every subcircuit of the files, as name -> list of (instance, cell, size, nets), size as "W=1 L=0.5" and nets
    the instance's nodes in order. A subcircuit defined again replaces the earlier definition."""
    cells, current = {}, None
    for path in paths:
        for line in spice_lines(Path(path).read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = cells[words[1]] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() == "x":
                *nets, cell = [word for word in words[1:] if "=" not in word]
                values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                size = f"W={values.get('w', '?')} L={values.get('l', '?')}"
                current.append((words[0].lower(), cell, size, tuple(nets)))
    return cells


def devices(cells, cell, path):
    """(n or p, ngspice name, group, nets) of every MOS below cell; a group is the device's cell and instance
    without copy numbers, or for an extracted device its cell, type, size and gate net; nets are its own nodes
    as its cell names them."""
    for instance, child, size, nets in cells.get(cell, []):
        if child in MOS:
            prefix = "n" if "nfet" in child else "p"
            if EXTRACTED.match(instance):
                gate = nets[1] if len(nets) > 1 else "?"
                group = f"{cell} {child.removeprefix('sky130_fd_pr__')} {size} gate {gate}"
            else:
                group = re.sub(r"_\d+$|(?<=[a-z]{4})\d+$", "", f"{cell}.{instance}")
            yield prefix, f"m.{path}.{instance}.m{child}", group, nets
        else:
            yield from devices(cells, child, f"{path}.{instance}")


def probes(mosfets, probe, count):
    """The first count devices that a probe's first pattern names, or whose extracted group and nets, written as
    "GROUP nets D G S B", its second pattern matches."""
    name_pattern, group_pattern = probe
    found = [name for _, name, group, nets in mosfets
             if name_pattern.match(name) or group_pattern.match(f"{group} nets {' '.join(nets)}")]
    if len(found) < count:
        raise BenchError(f"{len(found)} devices match {name_pattern.pattern} or {group_pattern.pattern}, "
                         f"expected {count}")
    return found[:count]


def main():
    point = condition()
    cells = subcircuits([point["netlist"], TOP])
    mosfets = list(devices(cells, "bakshift", "xdut"))
    if len(mosfets) < 1000:
        raise BenchError(f"only {len(mosfets)} MOS found in the netlist")

    dut = Filter(point, "bakshift headroom", filter_fixture(point, supply=f"pwl(0 0 {RAMP:g} 1.8)"))
    code = int(float(point.get("code") or 0))
    dut.set_condition(point["temp"], point["vdd"])
    dut.power_up(RAMP, code, RAMP)
    pair = probes(mosfets, PAIR, 2)
    tail = probes(mosfets, TAIL, 1)[0]
    names = [f"@{name}[{quantity}]" for _, name, _, _ in mosfets for quantity in ("vds", "vdsat", "id")]
    dut.transient(10e-9, STOP, 50e-9, names + [f"@{name}[vth]" for name in pair] + ["v(vcm)", "v(xdut.cm2i)"])

    # what sets the room of the CMFB input pair, at node 2
    vcm, vcmfb = (np.real(dut.sim.vector(f"v({net})"))[-1] for net in ("vcm", "xdut.cm2i"))
    tail_current = np.real(dut.sim.vector(f"@{tail}[id]"))[-1]
    thresholds = [np.real(dut.sim.vector(f"@{name}[vth]"))[-1] for name in pair]
    print(f"vcm {vcm:.4f} V, vcmfb at node 2 {vcmfb:.4f} V, unit tail {tail_current * 1e6:.3f} uA, "
          f"CMFB pair thresholds {thresholds[0]:.4f} and {thresholds[1]:.4f} V")

    # the units and cascode of a bit that is off carry only leakage, with no drain voltage to speak of
    off = [str(bit) for bit in range(BITS) if not code >> bit & 1]
    off_bits = re.compile(rf"^xtrim\.(xb[{''.join(off)}]_\d+|xc[{''.join(off)}])\.") if off else None
    margins, exempt = [], []
    for kind, name, group, _ in mosfets:
        vds = np.real(dut.sim.vector(f"@{name}[vds]"))[-1]
        vdsat = np.real(dut.sim.vector(f"@{name}[vdsat]"))[-1]
        current = np.real(dut.sim.vector(f"@{name}[id]"))[-1]
        short = name.removeprefix("m.xdut.")
        if NOT_SATURATED.match(short) or (off_bits and off_bits.match(short)) or abs(current) < OFF_AMPS:
            exempt.append(short)
            continue
        margins.append((abs(vds) - abs(vdsat), short, group))
    print(f"{len(exempt)} switches, start-up devices and devices carrying under {OFF_AMPS:g} A are not counted")
    margins.sort()
    for margin, name, _ in margins[:12]:
        print(f"{margin * 1e3:8.1f} mV  {name}")
    worst_by_group = {}
    for margin, _, group in margins:
        worst_by_group.setdefault(group, margin)
    for group, margin in sorted(worst_by_group.items(), key=lambda item: item[1]):
        print(f"{margin * 1e3:8.1f} mV  worst of {group}")
    report("min_headroom_mv", margins[0][0] * 1e3)
    dut.close()


if __name__ == "__main__":
    run(main)
