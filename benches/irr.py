#!/usr/bin/env python3
"""Image rejection at 4.092 MHz after trim, worse of the I and Q outputs, with the sample's trimmed f0. With the
argument replica the replica stands beside the filter, and its resonance is read against that f0 at the trimmed
code in the same draw."""

import sys

from filter import TRIM_TEMP, TRIM_VDD, BenchError, Filter, condition, filter_fixture, report, run
from measure import image_rejection_db, relative_change_pct, worst
from replica import beside_filter, design_k, lean, measure_beside


def rejection(dut):
    """Wanted over image at F_IF for the I and Q outputs."""
    return [image_rejection_db(wanted, image) for wanted, image in zip(dut.spot(+1), dut.spot(-1))]


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["replica"]):
        raise BenchError("usage: irr.py [replica]")
    beside = arguments == ["replica"]
    point = condition()
    if beside:
        k = design_k()
        dut = lean(Filter(point, "bakshift irr with the replica", beside_filter(point)))
    else:
        dut = Filter(point, "bakshift irr", filter_fixture(point))
    code, _ = dut.trim()
    trimmed_f0 = dut.f0_at(code)
    at_trim = rejection(dut)
    if beside:
        replica_f = measure_beside(dut)

    dut.set_condition(point["temp"], point["vdd"])
    at_run = rejection(dut)

    # The draw must survive the switch of temperature and supply, so go back and compare.
    dut.set_condition(TRIM_TEMP, TRIM_VDD)
    again = rejection(dut)
    print(f"seed {point['seed']}: code {code}, trimmed f0 {trimmed_f0 / 1e6:.4f} MHz; rejection I/Q "
          f"{at_trim[0]:.3f}/{at_trim[1]:.3f} dB at {TRIM_TEMP:g} C {TRIM_VDD:g} V, {at_run[0]:.3f}/{at_run[1]:.3f} dB at "
          f"{point['temp']:g} C {point['vdd']:g} V, {again[0]:.3f}/{again[1]:.3f} dB back at {TRIM_TEMP:g} C {TRIM_VDD:g} V")
    report("irr_db", worst(at_run, "min"))
    report("f0_trimmed_mhz", trimmed_f0 / 1e6)
    report("code", code)
    report("redraw_db", max(abs(a - b) for a, b in zip(at_trim, again)))
    if beside:
        print(f"replica {replica_f / 1e6:.5f} MHz at code {code}, k {replica_f / trimmed_f0:.5f} against {k:.5f}")
        report("replica_mhz", replica_f / 1e6)
        report("k_error_pct", relative_change_pct(replica_f / trimmed_f0, k))
    dut.close()


if __name__ == "__main__":
    run(main)
