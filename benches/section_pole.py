#!/usr/bin/env python3
"""One drawn section alone: the centre of its node's complex pole, and its ratio to the pole's half bandwidth.

Usage: section_pole.py SECTION, with SECTION 1, 2 or 3.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
from make_sections import TABLE, read_table  # noqa: E402
from filter import (CELLS, SOURCE_OHMS, TRIM_TEMP, TRIM_VDD, BenchError, Filter, condition,  # noqa: E402
                    input_lines, report, run, supply_lines, trim_pin_lines)
from measure import f0_bw, peak_frequency  # noqa: E402

# FIXTURES
# The section's instance with the bench's nets: its driven inputs take the input pins' names, so that
# input_lines drives them with the +f phasors from 1 kOhm at vcm, and its other inputs are held at vcm
# through 1 kOhm. Each node is loaded by the gates of the units that the other sections drive from it
# (node 1 by section2's g1, node 2 by section1's and section3's g2, node 3 by section2's g3), counted
# from the ladder table.
SECTIONS = {
    1: {"instance": "xs1 iin_p iin_n qin_p qin_n n2i_p n2i_n n2q_p n2q_n n1i_p n1i_n n1q_p n1q_n",
        "held": ["n2i_p", "n2i_n", "n2q_p", "n2q_n"], "node": "n1"},
    2: {"instance": "xs2 iin_p iin_n qin_p qin_n iout_p iout_n qout_p qout_n n2i_p n2i_n n2q_p n2q_n",
        "held": ["iout_p", "iout_n", "qout_p", "qout_n"], "node": "n2"},
    3: {"instance": "xs3 iin_p iin_n qin_p qin_n iout_p iout_n qout_p qout_n",
        "held": [], "node": "out"},
}
FINE_SPAN = 0.3e6           # each side of the coarse peak
FINE_POINTS = 121           # 5 kHz steps


def next_units(table, index):
    """Units a path that the other sections drive from node index, as the ladder table counts them."""
    return sum(count for section, plan in table.items() if section != index
               for count, source, _ in plan["ladder"] if source == str(index))


def node_net(index, path, side):
    node = SECTIONS[index]["node"]
    return f"{path}out_{side}" if node == "out" else f"{node}{path}_{side}"


def bench_cells(netlist):
    """The reference, the trim and the neighbouring sections' unit around the section; the unit only where
    the netlist lacks it, because an extracted section is flat and its schematic brings the unit along."""
    cells = [CELLS / "bias.spice", CELLS / "trim.spice"]
    if not re.search(r"^\s*\.subckt\s+gm_unit\s", Path(netlist).read_text(), re.I | re.M):
        cells.append(CELLS / "gm_unit.spice")
    return cells


def fixture(index, cload="1p", table=None):
    plan = SECTIONS[index]
    table = read_table(TABLE.read_text()) if table is None else table
    lines = supply_lines() + [
        "",
        "* REFERENCE AND TRIM",
        "xbias iref_base iref_code vcm vdd 0 bias",
        "xtrim iref_base iref_code t0 t1 t2 t3 t4 vbn vbp vdd 0 trim",
        "",
        "* SECTION",
        plan["instance"],
        f"+ cm{index}i cm{index}i cm{index}q cm{index}q vbn vbp vcm vdd 0 section{index}",
    ]
    if plan["held"]:
        lines += ["", "* NEIGHBOURING NODE AT VCM"]
        lines += [f"rhold_{net} {net} vcm {SOURCE_OHMS}" for net in plan["held"]]

    # The next units' outputs are held at a copy of vcm and their vcmfb gates at a copy of the
    # section's own line, so the node sees the input gates of those units and nothing beyond them.
    lines += ["", "* NEXT UNITS", "ehold next_out 0 vcm 0 1"]
    for path in "iq":
        lines.append(f"ecm_{path} next_cm{path} 0 cm{index}{path} 0 1")
        node_p, node_n = node_net(index, path, "p"), node_net(index, path, "n")
        for copy in range(next_units(table, index)):
            lines.append(f"xnext_{path}{copy} {node_p} {node_n} next_out next_out vbn vbp next_cm{path} vdd 0 gm_unit")
    if plan["node"] == "out":
        lines += ["", "* OUTPUT LOAD"] + [f"cload_{net} {net} 0 {cload}" for net in ("iout_p", "iout_n", "qout_p", "qout_n")]
    return lines + [""] + input_lines() + [""] + trim_pin_lines()


class Section(Filter):
    """Trim and figures on the I response of the section's node; the centre is the peak of that response,
    read again from a fine sweep around it where the node has no termination and its peak is sharp."""

    fine = False

    def figures(self, freq, magnitude):
        centre = peak_frequency(freq, magnitude)
        if self.fine:
            start, stop = centre - FINE_SPAN, centre + FINE_SPAN
            freq, response = self.response(self.output, (start, stop, FINE_POINTS))
            magnitude = np.abs(response)
            centre = peak_frequency(freq, magnitude)
        return centre, f0_bw(freq, magnitude)[1]


def section_number(arguments):
    if len(arguments) != 1 or arguments[0] not in ("1", "2", "3"):
        raise BenchError("usage: section_pole.py SECTION, with SECTION 1, 2 or 3")
    return int(arguments[0])


def main():
    index = section_number(sys.argv[1:])
    point = condition()
    section = Section(point, f"bakshift section{index} pole", fixture(index, point["cload"]),
                      cells=bench_cells(point["netlist"]))
    section.output = node_net(index, "i", "p")[:-2]
    section.fine = SECTIONS[index]["node"] == "n2"
    code, untrimmed = section.trim()
    at_trim = section.f0_bw()

    section.set_condition(point["temp"], point["vdd"])
    centre, bandwidth = section.f0_bw()
    print(f"code {code}: untrimmed {untrimmed / 1e6:.4f} MHz, trimmed {at_trim[0] / 1e6:.4f} MHz with "
          f"{at_trim[1] / 1e6:.4f} MHz -3 dB width at {TRIM_TEMP:g} C {TRIM_VDD:g} V, "
          f"{centre / 1e6:.4f} MHz with {bandwidth / 1e6:.4f} MHz at {point['temp']:g} C {point['vdd']:g} V")
    report("fc_mhz", centre / 1e6)
    report("half_bw_mhz", bandwidth / 2e6)

    # The ratio is taken where the part was trimmed, because the node's losses grow hot at low supply
    # and would move it as far as one cross-coupling unit does.
    report("pole_ratio", at_trim[0] / (at_trim[1] / 2))
    report("pole_ratio_held", centre / (bandwidth / 2))
    report("fc_untrimmed_mhz", untrimmed / 1e6)
    report("code", code)
    section.close()


if __name__ == "__main__":
    run(main)
