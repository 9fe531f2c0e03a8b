#!/usr/bin/env python3
"""Image rejection of 1,000 samples of the Verilog-A model at each corner, with the unit and capacitor spread of
the spread runs and 0.5 % and 0.5 degrees of front-end imbalance, beside the transistors' worst of 16."""

import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells"))
from error_budget import imbalance  # noqa: E402
from make_sections import TABLE, read_table  # noqa: E402
from model import model_deck  # noqa: E402
from ngspice import Ngspice  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SAMPLES = 1000
GROUP = 16
SEEDS = {"tt": 1, "ss": 2, "ff": 3}
F_IF = 4.092e6
GAIN_PCT = 0.5
PHASE_DEG = 0.5
OSDI = ROOT / "build" / "bakshift.osdi"
# the drawn capacitor squares of each node, whose count sets its mismatch
SECTIONS = read_table(TABLE.read_text())

# units a transconductor, as the model's synthesis table
TRANSCONDUCTORS = {"gin": 4, "g11": 4, "g12": 4, "gx1": 13, "g21": 4, "g23": 4, "gx2": 26, "g32": 4, "g33": 4, "gx3": 13}


class RecordError(RuntimeError):
    pass


def differential_weight(floating, grounded):
    """Variance of a differential capacitance in units of one square's, with grounded squares a side: the
    grounded halves enter in series, so each of their squares counts a sixteenth twice."""
    return floating + grounded / 8


def spread_sigmas(records):
    """Relative sigma of one unit and absolute sigma of one MIM square, from pairs drawn together.

    Every unit of a draw shares the bias chain, which moves them all alike, so only the difference of two
    units on one bias is the unit's own mismatch; its sigma over sqrt(2) is one unit's.
    """
    if len(records) < 2:
        raise RecordError(f"{len(records)} spread samples, at least 2 needed")
    units, arrays, weights = [], [], set()
    for record in records:
        a, b = record["unit_s"]
        if a <= 0 or b <= 0:
            raise RecordError(f"unit pair {a}, {b} is not positive")
        units.append(2 * (a - b) / (a + b))
        arrays.append(record["array_f"][0] - record["array_f"][1])
        weights.add(differential_weight(*record["array_squares"]))
    if len(weights) != 1:
        raise RecordError("the spread samples disagree on the array size")
    unit = float(np.std(units, ddof=1)) / math.sqrt(2)
    square = float(np.std(arrays, ddof=1)) / math.sqrt(2) / math.sqrt(weights.pop())
    return unit, square


def draw(rng, parameters, unit_sigma, square_sigma, count):
    """count parameter sets, each transconductor of n units drawn with unit_sigma / sqrt(n) and each node
    capacitance with the square sigma scaled to its squares."""
    samples = []
    for _ in range(count):
        sample = dict(parameters)
        for path in "iq":
            for name, units in TRANSCONDUCTORS.items():
                sample[f"d{name}_{path}"] = rng.normal(0, unit_sigma / math.sqrt(units))
            for node in (1, 2, 3):
                plan = SECTIONS[node]
                sigma = square_sigma * math.sqrt(differential_weight(plan["floating"], plan["grounded"]))
                nominal = parameters[f"c{node}"] * (1 + parameters.get(f"dc{node}_{path}", 0))
                sample[f"dc{node}_{path}"] = (nominal + rng.normal(0, sigma)) / parameters[f"c{node}"] - 1
        samples.append(sample)
    return samples


def statistics(values, group=GROUP):
    """Worst, the 0.135 % point, and the 10, 50 and 90 % points of the worst of each group of 16."""
    values = np.asarray(values, dtype=float)
    if values.size < group or not np.all(np.isfinite(values)):
        raise RecordError(f"{values.size} values, or some not finite, for groups of {group}")
    groups = values[: values.size // group * group].reshape(-1, group).min(axis=1)
    return {"worst": float(values.min()), "point_0135": float(np.quantile(values, 0.00135)),
            "group_p10": float(np.quantile(groups, 0.1)), "group_p50": float(np.quantile(groups, 0.5)),
            "group_p90": float(np.quantile(groups, 0.9)), "groups": int(groups.size)}


def rejection(sim, parameters):
    """Image rejection at 4.092 MHz, worse of the I and Q outputs, as the transistor irr row takes it."""
    outputs = {}
    for sign in (+1, -1):
        sim.command("remcirc")
        sim.load(model_deck(parameters, sign))
        sim.command(f"ac lin 1 {F_IF:g} {F_IF:g}")
        outputs[sign] = [abs(sim.vector(f"v({name}_p)")[0] - sim.vector(f"v({name}_n)")[0]) for name in ("iout", "qout")]
        # every analysis leaves a plot behind, which over thousands of samples holds gigabytes
        sim.command("destroy all")
    return min(20 * math.log10(outputs[+1][index] / outputs[-1][index]) for index in (0, 1))


def transistor_worst(values_csv, corner):
    """Worst irr figure of the mismatch run at one corner, from signoff's values table."""
    with open(values_csv) as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "irr" and row["where"].split()[0] == corner]
    if not rows:
        raise RecordError(f"{values_csv} has no irr row at {corner}")
    return min(float(row["value"]) for row in rows), len(rows)


def main(review, output):
    review, output = Path(review), Path(output)
    if not OSDI.is_file():
        raise RecordError(f"{OSDI} is missing; run make model")
    sim = Ngspice()
    sim.command("set num_threads=1")
    sim.command(f"osdi {OSDI}")
    eps, theta = imbalance(GAIN_PCT, PHASE_DEG)

    rows = []
    for corner in CORNERS:
        nominal = json.loads((review / "model" / "spec" / "model" / corner / "parameters.json").read_text())
        spreads = [json.loads(path.read_text()) for path in sorted((review / f"spread_{corner}" / "spec" / "spread").glob("*/spread.json"))]
        unit_sigma, square_sigma = spread_sigmas(spreads)
        rng = np.random.default_rng(SEEDS[corner])
        samples = draw(rng, nominal["parameters"], unit_sigma, square_sigma, SAMPLES)
        alone = [rejection(sim, sample) for sample in samples]
        with_front_end = [rejection(sim, dict(sample, eps=eps, theta=theta)) for sample in samples]
        worst, count = transistor_worst(review / "irr" / "spec" / "values.csv", corner)
        for name, values in (("filter", alone), ("filter_front_end", with_front_end)):
            figures = statistics(values)
            rows.append({"corner": corner, "case": name, "code": nominal["code"], "spread_samples": len(spreads),
                         "unit_sigma_pct": 100 * unit_sigma, "square_sigma_ff": 1e15 * square_sigma,
                         **figures, "transistor_worst": worst, "transistor_samples": count})
            print(f"{corner} {name}: unit sigma {100 * unit_sigma:.3f} %, square sigma {1e15 * square_sigma:.3f} fF "
                  f"({len(spreads)} pairs); model worst {figures['worst']:.2f} dB, 0.135 % point {figures['point_0135']:.2f} dB, "
                  f"worst of 16 {figures['group_p10']:.2f}/{figures['group_p50']:.2f}/{figures['group_p90']:.2f} dB "
                  f"(10/50/90 %); transistors' worst of {count} {worst:.2f} dB")
    sim.close()

    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w") as handle:
        handle.write(f"# Generated by model/record.py from the runs in {review}; {SAMPLES} model samples a corner\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: record.py REVIEW_FOLDER OUTPUT_CSV")
    try:
        main(*sys.argv[1:])
    except (RecordError, OSError, KeyError, ValueError) as error:
        sys.exit(f"record: {error}")
