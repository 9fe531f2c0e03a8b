#!/usr/bin/env python3
"""Reference start-up from 1 us and 100 us supply ramps, settled against the designed current."""

import numpy as np

from filter import BenchError, Filter, condition, filter_fixture, report, run, top_lines
from measure import NotSettled, settle_time, worst

RAMPS = (1e-6, 100e-6)
AFTER = 30e-6                      # beyond the 20 us limit, so a stuck reference prints a failing time
TOLERANCE = 0.02
FLOOR = 0.5e-6                     # a designed current below this means the operating point found the off state

# Code 0 puts vbn lowest, where the trim's start-up assist is hardest to turn off.
CODE = 0
ASSISTS = ["@m.xbias.xstart.msky130_fd_pr__nfet_01v8[id]", "@m.xtrim.xkick.msky130_fd_pr__nfet_01v8[id]"]

# The core's diode is set near its on-state voltage, so the operating point finds the designed
# state whether or not the start-up circuit works.
NODESET = ".nodeset v(xbias.n1)=0.6"


def main():
    point = condition()
    vdd = point["vdd"]
    fixture = filter_fixture(point, supply=f"pwl(0 0 1u {vdd:g})", dut=top_lines(iref_meter=True) + [NODESET])
    bench = Filter(point, "bakshift bias start-up", fixture, top=False)
    bench.set_condition(point["temp"], vdd)
    bench.set_code(CODE)
    bench.sim.command("op")
    designed = abs(float(np.real(bench.sim.vector("i(vsense)"))[0]))
    if designed < FLOOR:
        raise BenchError(f"the operating point carries {designed:g} A, so no designed current is defined")

    # Gear integration, because the trapezoidal rule leaves a step-to-step ringing of about 20 % on the
    # reference current after a 1 us ramp hot, while every node voltage has settled.
    bench.sim.command("option method=gear")
    times, leaks = [], []
    for ramp in RAMPS:
        bench.power_up(ramp, CODE, ramp)
        time = bench.transient(ramp / 100, ramp + AFTER, min(ramp / 20, 100e-9), ["i(vsense)"] + ASSISTS)
        leaks.append(max(abs(np.real(bench.sim.vector(name))[-1]) for name in ASSISTS))
        current = np.abs(np.real(bench.sim.vector("i(vsense)")))
        try:
            settle = settle_time(time, current, designed, TOLERANCE, ramp)
        except NotSettled as stuck:
            settle = stuck.lower_bound
            print(f"{ramp * 1e6:g} us ramp: not within {TOLERANCE:.0%} of {designed * 1e6:.3f} uA by the end, "
                  f"last {current[-1] * 1e6:.3f} uA")
        print(f"{ramp * 1e6:g} us ramp: settles {settle * 1e6:.3f} us after the ramp, designed {designed * 1e6:.3f} uA")
        times.append(settle)
    report("settle_us", worst(times, "max") * 1e6)
    report("assist_on_na", worst(leaks, "max") * 1e9)
    bench.close()


if __name__ == "__main__":
    run(main)
