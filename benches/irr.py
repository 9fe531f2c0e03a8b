#!/usr/bin/env python3
"""Image rejection at 4.092 MHz after trim, worse of the I and Q outputs, with the sample's trimmed f0."""

from filter import TRIM_TEMP, TRIM_VDD, Filter, condition, filter_fixture, report, run
from measure import image_rejection_db, worst


def rejection(dut):
    """Wanted over image at F_IF for the I and Q outputs."""
    return [image_rejection_db(wanted, image) for wanted, image in zip(dut.spot(+1), dut.spot(-1))]


def main():
    point = condition()
    dut = Filter(point, "bakshift irr", filter_fixture(point))
    code, _ = dut.trim()
    trimmed_f0 = dut.f0_at(code)
    at_trim = rejection(dut)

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
    dut.close()


if __name__ == "__main__":
    run(main)
