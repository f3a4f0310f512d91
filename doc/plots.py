# ============================================================================
#  plots.py              datasheet plots from bench curves
# ============================================================================
"""Writes the datasheet's PNG plots from the curves that the benches and the
model sweep leave in their run folders (make plots)."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from qtank import measure

CORNERS = ["tt", "ss", "ss_cold", "ff"]
SMALL_SIGNAL_POINTS = 3       # as in measure.compression_point


def table(path, columns):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path} is empty")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise SystemExit(f"plots: {path} has no column {', '.join(missing)}")
    try:
        return {column: [float(row[column]) for row in rows] for column in columns}
    except (TypeError, ValueError) as error:
        raise SystemExit(f"plots: {path}: {error}")


def new_figure():
    return plt.subplots(figsize=(6, 3.6), dpi=100)


def finish(figure, axis, title, path):
    axis.set_title(title)
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
#  Plots
# ----------------------------------------------------------------------------

def response(folder, corners, out):
    figure, axis = new_figure()
    for corner in corners:
        data = table(folder / "spec" / "response" / corner / "response_curve.csv",
                     ["frequency_hz", "gain_nominal_db"])
        axis.plot([f / 1e6 for f in data["frequency_hz"]], data["gain_nominal_db"], label=corner)
    axis.axvline(1950, color="grey", linewidth=0.6)
    axis.axvline(2110, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain, input pins to 100 ohm (dB)")
    finish(figure, axis, "Response at the back-off code, extracted RF path", out / "response.png")


def conductance(folder, corners, out):
    figure, axis = new_figure()
    for corner in corners:
        data = table(folder / "spec" / "core" / corner / "conductance.csv", ["code", "conductance_ms"])
        axis.plot(data["code"], data["conductance_ms"], label=corner)
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("QCODE")
    axis.set_ylabel("net tank conductance at f0 (mS)")
    finish(figure, axis, "Core bench: conductance against DAC code, extracted RF path", out / "conductance.png")


def worst_compression_corner(folder, corners):
    """The corner with the lowest compression row, over all three back-off codes."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    with open(path, newline="") as handle:
        found = {row["where"]: row["value"] for row in csv.DictReader(handle) if row.get("row") == "compression"}
    missing = [corner for corner in corners if not found.get(corner)]
    if missing:
        raise SystemExit(f"plots: {path} has no compression value at {', '.join(missing)}")
    try:
        return min(corners, key=lambda corner: float(found[corner]))
    except ValueError as error:
        raise SystemExit(f"plots: {path}: {error}")


def compression(folder, corners, out):
    corner = worst_compression_corner(folder, corners)
    data = table(folder / "spec" / "compression" / corner / "compression_curve.csv", ["pin_dbm", "pout_dbm"])
    pin, pout = data["pin_dbm"], data["pout_dbm"]
    try:
        output_1db = measure.compression_point(pin, pout, SMALL_SIGNAL_POINTS)
    except measure.MeasurementError as error:
        raise SystemExit(f"plots: compression curve at {corner}: {error}")
    small_signal = sum(o - i for i, o in zip(pin[:SMALL_SIGNAL_POINTS], pout[:SMALL_SIGNAL_POINTS])) / SMALL_SIGNAL_POINTS
    input_1db = output_1db - small_signal + 1.0

    figure, axis = new_figure()
    axis.plot(pin, pout, marker=".", label=f"{corner}, nominal back-off code")
    axis.plot([pin[0], pin[-1]], [pin[0] + small_signal, pin[-1] + small_signal],
              color="grey", linewidth=0.6, linestyle="--", label="small-signal gain")
    axis.plot([input_1db], [output_1db], marker="o", color="red", linestyle="none",
              label=f"1 dB point, {output_1db:.2f} dBm out")
    axis.set_xlabel("input power at the pins, 100 ohm (dBm)")
    axis.set_ylabel("output power into 100 ohm (dBm)")
    finish(figure, axis, f"Compression at the worst corner ({corner}), extracted RF path", out / "compression.png")


def tuning(folder, corners, out):
    figure, axis = new_figure()
    for corner in corners:
        data = table(folder / "spec" / "modelsweep" / corner / "tuning.csv", ["tune", "f0_mhz"])
        axis.plot(data["tune"], data["f0_mhz"], marker=".", label=corner)
    axis.axhline(1950, color="grey", linewidth=0.6)
    axis.set_xlabel("TUNE")
    axis.set_ylabel("f0 (MHz)")
    finish(figure, axis, "Model: centre frequency against tuning code", out / "tuning.png")


PLOTS = {"response": response, "conductance": conductance, "compression": compression, "tuning": tuning}


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from bench and model run folders.")
    parser.add_argument("--response", type=Path, default=Path("build/plots"),
                        help="signoff sim folder of the response bench")
    parser.add_argument("--conductance", type=Path, default=Path("build/plots"),
                        help="folder whose spec/core holds the core bench's runs")
    parser.add_argument("--compression", type=Path, default=Path("build/plots/compression"),
                        help="signoff sim folder of the compression bench")
    parser.add_argument("--tuning", type=Path, default=Path("build/model"),
                        help="model folder whose spec/modelsweep holds the tuning sweeps")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--only", default=",".join(PLOTS), help="plots to write, with commas between them")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    chosen = [name for name in arguments.only.split(",") if name]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not chosen or not corners:
        raise SystemExit(f"plots: choose plots from {', '.join(PLOTS)} and at least one corner")

    for name in chosen:
        folder = getattr(arguments, name)
        if not folder.is_dir():
            raise SystemExit(f"plots: the {name} folder {folder} is missing")
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        PLOTS[name](getattr(arguments, name), corners, arguments.out)


if __name__ == "__main__":
    main()
