#!/usr/bin/env python3
"""f0 at every trim code at 27 C and 1.8 V: monotonic, largest step and the end codes."""

from pathlib import Path

import numpy as np

from filter import BITS, F_IF, TRIM_TEMP, TRIM_VDD, Filter, condition, filter_fixture, report, run


def main():
    point = condition()
    dut = Filter(point, "bakshift trim codes", filter_fixture(point))
    dut.set_condition(TRIM_TEMP, TRIM_VDD)
    f0 = np.array([dut.f0_at(code) for code in range(2 ** BITS)])
    steps = 100 * (f0[1:] / f0[:-1] - 1)
    with open(Path(point["dir"]) / "codes.csv", "w") as table:
        table.write("code,f0_hz\n" + "".join(f"{code},{value:.6g}\n" for code, value in enumerate(f0)))
    for code, value in enumerate(f0):
        step = f"{steps[code - 1]:+.2f} %" if code else ""
        print(f"code {code:2d}: f0 {value / 1e6:.4f} MHz {step}")
    report("monotonic", float(np.all(steps > 0)))
    report("largest_step_pct", steps.max())
    report("smallest_step_pct", steps.min())
    report("f0_code0_mhz", f0[0] / 1e6)
    report("f0_code31_mhz", f0[-1] / 1e6)
    report("nearest_error_pct", 100 * np.min(np.abs(f0 / F_IF - 1)))
    dut.close()


if __name__ == "__main__":
    run(main)
