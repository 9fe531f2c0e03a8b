#!/usr/bin/env python3
"""Mismatch of one draw for the model record: two units on the filter's own bias, and two capacitor arrays of
node 1's size, each pair at the run's corner and code."""

import json
import math
from pathlib import Path

from filter import F_IF, BenchError, condition, filter_fixture, report, run, top_lines
from model import Blocks, block_lines

FLOATING, GROUNDED = 22, 10      # node 1's squares a path
ARRAY_OHMS = "1g"                # DC path for the floating arrays


def spread_lines():
    lines = ["", "* SECOND PROBE UNIT",
             "xprobe2 probe_inp probe_inn probe2_outp probe2_outn vbn vbp cm2i vdd 0 gm_unit",
             "vprobe2_outp probe2_outp 0 dc 0.9 ac 0",
             "vprobe2_outn probe2_outn 0 dc 0.9 ac 0"]
    for array in "ab":
        p, n = f"array{array}_p", f"array{array}_n"
        lines += ["", f"* CAPACITOR ARRAY {array.upper()}"]
        for copy in range(FLOATING):
            top, bottom = (p, n) if copy % 2 == 0 else (n, p)
            lines.append(f"xc{array}f_{copy} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w=10 l=10")
        for side in (p, n):
            for copy in range(GROUNDED):
                lines.append(f"xc{array}g{side[-1]}_{copy} {side} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10")
            lines.append(f"r{side} {side} 0 {ARRAY_OHMS}")
        lines.append(f"iinject_array{array} {n} {p} dc 0 ac 0")
    return lines


class Pairs(Blocks):

    probes = ("vprobe", "vprobe2")

    def units(self):
        """Y21 of both probe units at the IF, outputs held at node 2's operating point."""
        self.hold_probe_outputs()
        return self.transconductances()

    def array(self, name):
        sim = self.sim
        sim.command(f"alter iinject_array{name} acmag=1")
        self.at_if()
        voltage = complex(sim.vector(f"v(array{name}_p)")[0] - sim.vector(f"v(array{name}_n)")[0])
        sim.command(f"alter iinject_array{name} acmag=0")
        if voltage == 0:
            raise BenchError(f"array {name} shows no voltage for its injected current")
        return (1 / voltage).imag / (2 * math.pi * F_IF)


def relative_difference(a, b):
    if a <= 0 or b <= 0:
        raise BenchError(f"a pair must be positive, got {a:.4g} and {b:.4g}")
    return 2 * (a - b) / (a + b)


def main():
    point = condition()
    try:
        code = int(float(point["code"]))
    except ValueError:
        raise BenchError(f"the spread bench needs a trim code (--at code=N), got {point['code']!r}") from None
    pairs = Pairs(point, "bakshift spread", filter_fixture(point, dut=top_lines()) + block_lines() + spread_lines(), top=False)
    pairs.set_condition(point["temp"], point["vdd"])
    pairs.set_code(code)
    for name in ("iin_p", "iin_n", "qin_p", "qin_n"):
        pairs.sim.command(f"alter vac_{name} acmag=0")

    unit_a, unit_b = (value.real for value in pairs.units())
    array_a, array_b = pairs.array("a"), pairs.array("b")
    unit_pct = 100 * relative_difference(unit_a, unit_b)
    array_pct = 100 * relative_difference(array_a, array_b)
    print(f"seed {point['seed']}: code {code}, units {unit_a * 1e6:.4f} and {unit_b * 1e6:.4f} uS, "
          f"arrays {array_a * 1e12:.5f} and {array_b * 1e12:.5f} pF")
    record = {"corner": point["corner"], "seed": point["seed"], "code": code,
              "unit_s": [unit_a, unit_b], "array_f": [array_a, array_b], "array_squares": [FLOATING, GROUNDED]}
    (Path(point["dir"]) / "spread.json").write_text(json.dumps(record, indent=1))
    report("unit_us", unit_a * 1e6)
    report("unit_diff_pct", unit_pct)
    report("array_pf", array_a * 1e12)
    report("array_diff_pct", array_pct)
    pairs.close()


if __name__ == "__main__":
    run(main)
