#!/usr/bin/env python3
"""f0 at the code held from the 27 C trim, from -20 to 85 C in 10 C steps and over the corners of supply and temperature."""

import numpy as np

from filter import TRIM_TEMP, TRIM_VDD, Filter, condition, filter_fixture, report, run

TEMPS = list(range(-20, 81, 10)) + [85]
GRID_TEMPS = (-20, 27, 85)
GRID_SUPPLIES = (1.62, 1.8, 1.98)


def main():
    point = condition()
    dut = Filter(point, "bakshift drift", filter_fixture(point))
    code, _ = dut.trim()
    reference = dut.f0_at(code)
    print(f"{point['corner']} code {code}: f0 {reference / 1e6:.4f} MHz at {TRIM_TEMP:g} C {TRIM_VDD:g} V")

    # TEMPERATURE AT 1.8 V
    drift = []
    for temp in TEMPS:
        dut.set_condition(temp, TRIM_VDD)
        value = dut.f0_bw()[0]
        drift.append(100 * (value / reference - 1))
        print(f"code {code} {temp:4d} C {TRIM_VDD:g} V: f0 {value / 1e6:.4f} MHz ({drift[-1]:+.2f} %)")

    # SUPPLY AND TEMPERATURE GRID
    grid = np.zeros((len(GRID_TEMPS), len(GRID_SUPPLIES)))
    for row, temp in enumerate(GRID_TEMPS):
        for column, vdd in enumerate(GRID_SUPPLIES):
            dut.set_condition(temp, vdd)
            value = dut.f0_bw()[0]
            grid[row, column] = 100 * (value / reference - 1)
            print(f"code {code} {temp:4d} C {vdd:g} V: f0 {value / 1e6:.4f} MHz ({grid[row, column]:+.2f} %)")

    # Spans are max minus min along a row or column, in % of the f0 at 27 C and 1.8 V.
    supply_spans = grid.max(axis=1) - grid.min(axis=1)
    temp_spans = grid.max(axis=0) - grid.min(axis=0)
    print(f"\nf0 change in % at {point['corner']} code {code}, against {reference / 1e6:.4f} MHz at {TRIM_TEMP:g} C {TRIM_VDD:g} V")
    print(f"{'':>12}" + "".join(f"{vdd:>9g} V" for vdd in GRID_SUPPLIES) + f"{'supply span':>14}")
    for row, temp in enumerate(GRID_TEMPS):
        print(f"{temp:>10d} C" + "".join(f"{value:>+11.2f}" for value in grid[row]) + f"{supply_spans[row]:>14.2f}")
    print(f"{'temp span':>12}" + "".join(f"{value:>11.2f}" for value in temp_spans))

    report("code", code)
    report("f0_trimmed_mhz", reference / 1e6)
    report("drift_max_pct", max(drift + list(grid.flat)))
    report("drift_min_pct", min(drift + list(grid.flat)))
    report("supply_span_max_pct", supply_spans.max())
    report("temp_span_max_pct", temp_spans.max())
    dut.close()


if __name__ == "__main__":
    run(main)
