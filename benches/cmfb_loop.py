#!/usr/bin/env python3
"""Phase margin of the common-mode loops of nodes 1, 2 and 3 in both paths at trim codes 0 and 31, by Tian's injection."""

import numpy as np

from filter import BenchError, Filter, condition, filter_fixture, report, run, top_lines
from measure import MeasureError, phase_margin, tian_loop_gain, worst

CODES = (0, 31)
LOOPS = ("1i", "1q", "2i", "2q", "3i", "3q")    # node and path
SWEEP = "dec 10 1e3 1e9"


def loop_gain(filter_run, loop):
    sim = filter_run.sim
    sim.command(f"alter vprobe{loop} acmag=1")
    sim.command(f"ac {SWEEP}")
    v_load = sim.vector(f"v(cm{loop}_load)")
    sim.command(f"alter vprobe{loop} acmag=0")
    sim.command(f"alter iprobe{loop} acmag=1")
    sim.command(f"ac {SWEEP}")
    i_probe = sim.vector(f"i(vprobe{loop})")
    freq = np.real(sim.vector("frequency"))
    sim.command(f"alter iprobe{loop} acmag=0")
    # Each AC run keeps its plot, and 24 of the extracted filter took a run to 3.8 GB.
    result = freq, tian_loop_gain(v_load, i_probe)
    sim.command("destroy all")
    return result


def main():
    point = condition()
    filter_run = Filter(point, "bakshift cmfb loop", filter_fixture(point, dut=top_lines(open_loops=LOOPS)), top=False)
    filter_run.set_condition(point["temp"], point["vdd"])
    for name in ("iin_p", "iin_n", "qin_p", "qin_n"):
        filter_run.sim.command(f"alter vac_{name} acmag=0")

    margins, gains = [], []
    for code in CODES:
        filter_run.set_code(code)
        for loop in LOOPS:
            freq, gain = loop_gain(filter_run, loop)
            low = gain[0]
            gains.append(20 * np.log10(abs(low)))
            if abs(low) <= 1:
                # The loop does not regulate at all, so it has no margin to print.
                print(f"loop {loop} code {code}: |L| is {abs(low):.3g} at {freq[0]:g} Hz, so the loop does not regulate")
                margins.append(0.0)
                continue
            try:
                margin = phase_margin(freq, gain)
            except MeasureError as error:
                raise BenchError(f"loop {loop} code {code}: {error}") from None
            print(f"loop {loop} code {code}: |L(0)| {abs(low):.1f}, phase at {freq[0]:g} Hz "
                  f"{np.degrees(np.angle(low)):.1f} deg, margin {margin:.1f} deg")
            margins.append(margin)
    report("pm_deg", worst(margins, "min"))
    report("lf_gain_db", worst(gains, "min"))
    filter_run.close()


if __name__ == "__main__":
    run(main)
