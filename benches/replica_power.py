#!/usr/bin/env python3
"""Supply current of the running replica and its comparator against the filter's, at the filter's trimmed code."""

import numpy as np

from filter import Filter, condition, report, run
from replica import METERS, average, beside_filter, lean

ENABLE_AT = 0.2e-6
STOP = 12e-6
WINDOW = 3e-6
STEP = 4e-9


def main():
    point = condition()
    dut = lean(Filter(point, "bakshift replica power", beside_filter(point)))
    code, _ = dut.trim()
    dut.set_condition(point["temp"], point["vdd"])
    for name in ("enable", "sustain"):
        dut.sim.command(f"alter @vpin_{name}[pulse]=[ 0 {point['vdd']:g} {ENABLE_AT:g} 1n 1n 1 2 ]")
    time = dut.transient(STEP / 4, STOP, STEP, ["i(vsupply)"] + [f"i({meter})" for meter in METERS])
    window = time >= STOP - WINDOW
    total = -np.real(dut.sim.vector("i(vsupply)"))
    replica = sum(np.real(dut.sim.vector(f"i({meter})")) for meter in METERS)
    replica_ua = 1e6 * average(time[window], replica[window])
    filter_ua = 1e6 * average(time[window], (total - replica)[window])
    print(f"code {code}: filter {filter_ua:.2f} uA, replica and comparator {replica_ua:.2f} uA running")
    report("filter_ua", filter_ua)
    report("replica_ua", replica_ua)
    report("share_pct", 100 * replica_ua / filter_ua)
    dut.close()


if __name__ == "__main__":
    run(main)
