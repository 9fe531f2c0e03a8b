#!/usr/bin/env python3
"""The datasheet's curves as small PNGs, from the CSV files that doc/datasheet_data.py and the model scripts write."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

F_IF_MHZ = 4.092
HALF_BANDWIDTH_MHZ = 1.25
PASSBAND_GAIN = 0.5                  # doubly terminated ladder
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
SIZE = (6.4, 3.6)
DPI = 100


def table(path):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def column(rows, name, kind=float):
    return np.array([kind(row[name]) for row in rows])


def butterworth_db(freq_mhz, centre_mhz):
    return 20 * np.log10(PASSBAND_GAIN / np.sqrt(1 + ((freq_mhz - centre_mhz) / HALF_BANDWIDTH_MHZ) ** 6))


def response(data, folder):
    rows = table(data / "response_tt.csv")
    freq = column(rows, "freq_hz") / 1e6
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(freq, column(rows, "wanted_db"), color="tab:blue", label="+f (wanted), transistors")
    axes.plot(freq, column(rows, "image_db"), color="tab:red", label="-f (image), transistors")
    axes.plot(freq, butterworth_db(freq, F_IF_MHZ), color="black", linestyle=":", label="ideal Butterworth, +f")
    axes.plot(freq, butterworth_db(freq, -F_IF_MHZ), color="grey", linestyle=":", label="ideal Butterworth, -f")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential I output (dB)")
    axes.set_ylim(-80, 5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower center")
    save(figure, folder / "datasheet_response.png")


def codes(data, folder):
    rows = table(data / "codes.csv")
    code = column(rows, "code", int)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.plot(code, column(rows, f"f0_{corner}_hz") / 1e6, marker="o", markersize=3, color=COLOURS[corner], label=corner)
    axes.axhline(F_IF_MHZ, color="black", linewidth=0.8)
    axes.axhspan(F_IF_MHZ * 0.975, F_IF_MHZ * 1.025, color="grey", alpha=0.2, label="4.092 MHz +-2.5 %")
    axes.set_xlabel("trim code")
    axes.set_ylabel("f0 at 27 C, 1.8 V (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, folder / "datasheet_codes.png")


def samples(data, folder):
    rows = table(data / "irr_samples.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for offset, corner in enumerate(CORNERS):
        chosen = [row for row in rows if row["corner"] == corner]
        axes.plot(column(chosen, "sample", int) + 0.2 * (offset - 1), column(chosen, "irr_db"), "o", markersize=4,
                  color=COLOURS[corner], label=corner)
    axes.axhline(30, color="red", linewidth=1, label="limit 30 dB")
    axes.axhline(35, color="red", linewidth=1, linestyle="--", label="stretch 35 dB")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("image rejection (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=5, loc="lower center")
    save(figure, folder / "datasheet_irr.png")


def budget(data, folder):
    rows = table(data / "budget_sweep.csv")
    gains = sorted({float(row["gain_pct"]) for row in rows})
    figure, axes = plt.subplots(figsize=SIZE)
    for index, gain in enumerate(gains):
        chosen = [row for row in rows if float(row["gain_pct"]) == gain]
        phase = column(chosen, "phase_deg")
        colour = plt.cm.viridis(index / max(1, len(gains) - 1))
        axes.plot(phase, column(chosen, "irr_db"), color=colour, label=f"{gain:g} % gain, irr_db (31)")
        axes.plot(phase, column(chosen, "sir_db"), color=colour, linestyle="--", label=f"{gain:g} % gain, sir_db (30)")
    axes.axvline(0.5, color="grey", linewidth=0.8)
    axes.set_xlabel("front-end phase imbalance (deg)")
    axes.set_ylabel("ratio (dB)")
    axes.set_ylim(25, 70)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, folder / "datasheet_budget.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if path.stat().st_size > 200_000:
        raise SystemExit(f"plots: {path} is {path.stat().st_size} bytes, over 200 kB")


def main(data, folder):
    data, folder = Path(data), Path(folder)
    response(data, folder)
    codes(data, folder)
    samples(data, folder)
    budget(data, folder)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py DATA_FOLDER OUTPUT_FOLDER")
    main(*sys.argv[1:])
