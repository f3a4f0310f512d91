# ============================================================================
#  plots.py              datasheet plots from bench curves
# ============================================================================
"""Writes doc/response.png and doc/conductance.png from the curves that the
response and core benches leave in their run folders (make plots)."""

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss", "ss_cold", "ff"]


def table(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path} is empty")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def main(folder):
    folder = Path(folder)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = table(folder / "spec" / "response" / corner / "response_curve.csv")
        axis.plot([f / 1e6 for f in data["frequency_hz"]], data["gain_nominal_db"], label=corner)
    axis.axvline(1950, color="grey", linewidth=0.6)
    axis.axvline(2110, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain, input pins to 100 ohm (dB)")
    axis.set_title("Response at the back-off code, extracted core")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig("doc/response.png")

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = table(folder / "spec" / "core" / corner / "conductance.csv")
        axis.plot(data["code"], data["conductance_ms"], label=corner)
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("QCODE")
    axis.set_ylabel("net tank conductance at f0 (mS)")
    axis.set_title("Core bench: conductance against DAC code, extracted core")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig("doc/conductance.png")


main(sys.argv[1] if len(sys.argv) > 1 else "build/plots")
