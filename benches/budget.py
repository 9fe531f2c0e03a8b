#!/usr/bin/env python3
"""H_S and H_M of the trimmed transistor filter at 4.092 MHz, and the error budget with 0.5 % and 0.5 degrees of
front-end imbalance."""

import math
import sys
from pathlib import Path

import numpy as np

from filter import condition, filter_fixture, report, run, trimmed

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import error_budget  # noqa: E402

CURVE = (0.5e6, 8.0e6, 151)      # 50 kHz steps for the datasheet's response
GAIN_PCT = 0.5
PHASE_DEG = 0.5


def main():
    point = condition()
    dut, code, _ = trimmed(point, "bakshift budget", filter_fixture(point))
    response = error_budget.from_runs(dut.spot(+1), dut.spot(-1))
    error_budget.write_response(response, Path(point["dir"]) / "response.json")

    # response to +f and -f at the I output
    freq, wanted = dut.response("iout", CURVE)
    dut.set_phasors(-1)
    image = dut.response("iout", CURVE)[1]
    dut.set_phasors(+1)
    with open(Path(point["dir"]) / "curve.csv", "w") as curve:
        curve.write("freq_hz,wanted_db,image_db\n")
        for row in zip(freq, 20 * np.log10(np.abs(wanted)), 20 * np.log10(np.abs(image))):
            curve.write(",".join(f"{value:.6g}" for value in row) + "\n")

    irr_db, sir_db = error_budget.budget(response, GAIN_PCT, PHASE_DEG)
    filter_db = 20 * math.log10(abs(response.hs_pos) / abs(response.hs_neg))
    print(f"seed {point['seed']}: code {code} at {point['temp']:g} C {point['vdd']:g} V; |H_S| {abs(response.hs_pos):.4f} "
          f"at +f, {abs(response.hs_neg):.3e} at -f; |H_M| {abs(response.hm_pos):.3e} at +f, {abs(response.hm_neg):.3e} at -f")
    report("irr_db", irr_db)
    report("sir_db", sir_db)
    report("filter_db", filter_db)
    report("code", code)
    dut.close()


if __name__ == "__main__":
    run(main)
