#!/usr/bin/env python3
"""Trimmed centre frequency and bandwidth at the run's supply and temperature."""

from filter import F_IF, condition, filter_fixture, report, run, trimmed


def main():
    point = condition()
    dut, code, untrimmed = trimmed(point, "bakshift trim", filter_fixture(point))
    f0, bw = dut.f0_bw()
    print(f"trim code {code}, untrimmed f0 {untrimmed / 1e6:.4f} MHz, {dut.sweeps} sweeps, "
          f"f0 {f0 / 1e6:.4f} MHz ({100 * (f0 / F_IF - 1):+.2f} %) at {point['temp']:g} C {point['vdd']:g} V")
    report("f0_mhz", f0 / 1e6)
    report("bw_mhz", bw / 1e6)
    report("f0_untrimmed_mhz", untrimmed / 1e6)
    report("code", code)
    dut.close()


if __name__ == "__main__":
    run(main)
