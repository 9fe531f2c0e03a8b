#!/usr/bin/env python3
"""section1 alone: the centre of its complex pole and the ratio of that centre to the pole's half bandwidth."""

import re
from pathlib import Path

from filter import (CELLS, SOURCE_OHMS, TRIM_TEMP, TRIM_VDD, Filter, condition, input_lines, report, run,
                    supply_lines, trim_pin_lines)
from measure import f0_bw, peak_frequency

NEXT_STAGE_UNITS = 4    # section2's G units driven by node 1, in each path


def bench_cells(netlist):
    """The reference, the trim and the next stage's unit around section1; the unit only where the netlist
    lacks it, because the extracted section1 is flat and its schematic brings the unit along."""
    cells = [CELLS / "bias.spice", CELLS / "trim.spice"]
    if not re.search(r"^\s*\.subckt\s+gm_unit\s", Path(netlist).read_text(), re.I | re.M):
        cells.append(CELLS / "gm_unit.spice")
    return cells


def fixture():
    lines = supply_lines() + [
        "",
        "* REFERENCE AND TRIM",
        "xbias iref_base iref_code vcm vdd 0 bias",
        "xtrim iref_base iref_code t0 t1 t2 t3 t4 vbn vbp vdd 0 trim",
        "",
        "* SECTION",
        "xs1 iin_p iin_n qin_p qin_n n2i_p n2i_n n2q_p n2q_n n1i_p n1i_n n1q_p n1q_n",
        "+ cm1i cm1i cm1q cm1q vbn vbp vcm vdd 0 section1",
        "",
        "* NODE 2 INPUTS AT VCM",
    ]
    lines += [f"rhold_{net} {net} vcm {SOURCE_OHMS}" for net in ("n2i_p", "n2i_n", "n2q_p", "n2q_n")]

    # The next stage's outputs are held at a copy of vcm and its vcmfb gates at a copy of the
    # section's own line, so node 1 sees the input gates of those units and nothing of node 2.
    lines += ["", "* NEXT STAGE", "ehold next_out 0 vcm 0 1"]
    for path in "iq":
        lines.append(f"ecm_{path} next_cm{path} 0 cm1{path} 0 1")
        for copy in range(NEXT_STAGE_UNITS):
            lines.append(f"xnext_{path}{copy} n1{path}_p n1{path}_n next_out next_out vbn vbp next_cm{path} vdd 0 gm_unit")
    return lines + [""] + input_lines() + [""] + trim_pin_lines()


class Section(Filter):
    """Trim and figures on the I response at node 1; the centre is the peak of that response."""

    output = "n1i"

    def figures(self, freq, magnitude):
        return peak_frequency(freq, magnitude), f0_bw(freq, magnitude)[1]


def main():
    point = condition()
    section = Section(point, "bakshift section1 pole", fixture(), cells=bench_cells(point["netlist"]))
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
