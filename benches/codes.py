#!/usr/bin/env python3
"""f0 at every trim code at 27 C and 1.8 V: monotonic, largest step and the end codes. With the argument replica
the replica stands beside the filter, and its resonance and k are read at every code as well."""

import sys
from pathlib import Path

import numpy as np

from filter import BITS, F_IF, TRIM_TEMP, TRIM_VDD, BenchError, Filter, condition, filter_fixture, report, run
from replica import BESIDE, beside_filter, design_k, lean, resonance, set_injection


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["replica"]):
        raise BenchError("usage: codes.py [replica]")
    beside = arguments == ["replica"]
    point = condition()
    if beside:
        dut = lean(Filter(point, "bakshift trim codes with the replica", beside_filter(point)))
    else:
        dut = Filter(point, "bakshift trim codes", filter_fixture(point))
    dut.set_condition(TRIM_TEMP, TRIM_VDD)
    f0 = np.array([dut.f0_at(code) for code in range(2 ** BITS)])
    steps = 100 * (f0[1:] / f0[:-1] - 1)

    if not beside:
        with open(Path(point["dir"]) / "codes.csv", "w") as table:
            table.write("code,f0_hz\n" + "".join(f"{code},{value:.6g}\n" for code, value in enumerate(f0)))
        for code, value in enumerate(f0):
            step = f"{steps[code - 1]:+.2f} %" if code else ""
            print(f"code {code:2d}: f0 {value / 1e6:.4f} MHz {step}")
    else:
        # the replica enabled at every code, with the filter's inputs at zero
        k = design_k()
        dut.sim.command(f"alter vpin_enable dc={TRIM_VDD:g}")
        dut.set_inputs(0)
        set_injection(dut.sim, 1e-9)
        replica = []
        for code in range(2 ** BITS):
            dut.set_code(code)
            replica.append(resonance(dut, BESIDE + "i"))
        replica = np.array(replica)
        k_error = 100 * (replica / f0 / k - 1)
        with open(Path(point["dir"]) / "codes.csv", "w") as table:
            table.write("code,f0_hz,replica_hz\n" + "".join(f"{code},{value:.6g},{other:.6g}\n"
                                                          for code, (value, other) in enumerate(zip(f0, replica))))
        for code, value in enumerate(f0):
            step = f"{steps[code - 1]:+.2f} %" if code else "       "
            print(f"code {code:2d}: f0 {value / 1e6:.4f} MHz {step}, replica {replica[code] / 1e6:.4f} MHz, "
                  f"k {replica[code] / value:.5f} ({k_error[code]:+.3f} % of k)")
        report("replica_monotonic", float(np.all(replica[1:] > replica[:-1])))
        report("k_error_min_pct", k_error.min())
        report("k_error_max_pct", k_error.max())

    report("monotonic", float(np.all(steps > 0)))
    report("largest_step_pct", steps.max())
    report("smallest_step_pct", steps.min())
    report("f0_code0_mhz", f0[0] / 1e6)
    report("f0_code31_mhz", f0[-1] / 1e6)
    report("nearest_error_pct", 100 * np.min(np.abs(f0 / F_IF - 1)))
    dut.close()


if __name__ == "__main__":
    run(main)
