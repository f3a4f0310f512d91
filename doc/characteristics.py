#!/usr/bin/env python3
# ============================================================================
#  characteristics.py    datasheet tables from a sign-off run
# ============================================================================

import argparse
import csv
import json
import math
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = ROOT / "signoff" / "ikat_qtank.limits.toml"
OWN     = ROOT / "signoff" / "ikat_qtank.toml"
TYPICAL = "tt"

# view and corner wording of each bench's figures: every whole-resonator
# bench simulates the extracted gm stage, core and buffer
RF_PATH = "extracted RF path"
VIEWS = {
    "response":    RF_PATH,
    "noise":       RF_PATH,
    "compression": RF_PATH,
    "largesignal": RF_PATH,
    "supply":      RF_PATH,
    "current":     RF_PATH,
    "stability":   RF_PATH,
    "system":      RF_PATH,
    "core":        RF_PATH,
    "drift":       RF_PATH,
    "supplydrift": RF_PATH,
    "coildrift":   RF_PATH,
    "irefdrift":   RF_PATH,
    "modelcheck":  RF_PATH,
    "startup":     "schematic",
    "model":       "model",
    "sequencer":   "RTL",
    "flow":        "hardened sequencer",
}
OWN_CORNERS = {
    "sequencer": "none, logic in Icarus",
    "flow":      "slow and fast, set by the flow",
}

PARAMETERS = {
    "peak_offset":          "Peak offset from 1950 MHz",
    "rejection":            "Rejection at 2110 MHz",
    "gain":                 "Gain at 1950 MHz, input pins to 100 ohm",
    "noise_figure":         "Noise figure at 1950 MHz, 100 ohm source",
    "compression":          "Output 1 dB compression",
    "supply_rejection":     "VDD to output at 100 MHz",
    "onset":                "Searched onset against small-signal onset",
    "onset_mismatch":       "Searched onset against small-signal onset",
    "backoff_stable":       "Ring-down at the back-off code",
    "supply_current":       "Supply current, test mode off",
    "rejection_stretch":    "Rejection at 2110 MHz",
    "noise_figure_stretch": "Noise figure at 1950 MHz, 100 ohm source",
    "function_typ":         "Rejection of the whole circuit with its sequencer",
    "function":             "Rejection of the whole circuit with its sequencer",
    "cm_stability":         "Common-mode conductance at code 63",
    "model_agreement":      "Model gain at 1950 MHz against the transistors",
    "sequencer_bench":      "Sequencer testbench failures",
    "sequencer_reset":      "Unknown sequencer outputs after reset",
    "flow_violations":      "Routing and DRC violations",
    "flow_setup_slow":      "Setup slack, slow corner",
    "flow_hold_slow":       "Hold slack, slow corner",
    "flow_setup_fast":      "Setup slack, fast corner",
    "flow_hold_fast":       "Hold slack, fast corner",
    "flow_derate":          "Timing derate",
}

HEADER = ("Parameter", "Limit", "Typical (tt)", "Worst", "Corner of the worst", "View", "Run")
WIDTHS = "24 12 12 14 14 10 14"


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------

def read_limits(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        raise InputError(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}")

    rows = limits.get("spec", [])
    if not rows:
        raise InputError(f"{path} has no [[spec]] rows")
    for row in rows:
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise InputError(f"{path}: a [[spec]] row has no name")
        if not isinstance(row.get("figure"), str) or "." not in row["figure"]:
            raise InputError(f"{path}: row {name} has no figure of the form bench.name")
        bounds = [key for key in ("min", "max") if key in row]
        if not bounds:
            raise InputError(f"{path}: row {name} has neither min nor max")
        if any(isinstance(row[key], bool) or not isinstance(row[key], (int, float)) for key in bounds):
            raise InputError(f"{path}: row {name} has a limit that is not a number")
        bench = row["figure"].split(".")[0]
        if bench not in VIEWS:
            raise InputError(f"{path}: row {name} comes from bench {bench}, whose view is not known")

    corners = limits.get("corner", [])
    for corner in corners:
        if not all(key in corner for key in ("name", "vdd", "temp")):
            raise InputError(f"{path}: a [[corner]] lacks its name, vdd or temp")
    return corners, rows


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not folder.is_dir():
        raise InputError(f"{folder} is not a folder")
    if not path.is_file():
        raise InputError(f"{path} is missing")

    try:
        with open(path, newline="") as handle:
            return parse_values(path, list(csv.reader(handle)))
    except (UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"{path}: {error}")


def parse_values(path, lines):
    """Values of each row as (where, value, unit), in the file's order."""
    values = {}
    header = lines[0] if lines else None
    if header is None or header[:4] != ["row", "where", "value", "unit"]:
        raise InputError(f"{path}: the header is not row,where,value,unit")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise InputError(f"{path}, line {number}: {len(fields)} fields, not {len(header)}")
        row, where, text, unit = fields[:4]
        if not row or not where:
            raise InputError(f"{path}, line {number}: no row or no corner")
        if not text.strip():
            values.setdefault(row, [])
            continue
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}, line {number}: value {text!r} is not a number")
        if not math.isfinite(value):
            raise InputError(f"{path}, line {number}: value {text!r} is not finite")
        values.setdefault(row, []).append((where, value, unit))
    return values


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: {error}")
    if not isinstance(report.get("figures"), dict) or not isinstance(report.get("checks"), dict):
        raise InputError(f"{path} has no figures or no checks")
    return report


# ----------------------------------------------------------------------------
#  Rows
# ----------------------------------------------------------------------------

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 0.1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def quantity(value, unit):
    return f"{number(value)} {unit}".strip()


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {quantity(row['max'], unit)}"
    if "min" in row:
        return f"at least {quantity(row['min'], unit)}"
    return f"at most {quantity(row['max'], unit)}"


def verdict(report, name, stretch):
    """Worst value and whether signoff found the row missed, from its own
    report; None where the row has no figure."""
    worst = report["figures"].get(f"spec.{name}")
    if worst is None:
        return None
    if stretch:
        notes = [note for note in report["checks"].get("spec", {}).get("notes", [])
                 if note.startswith(f"stretch row {name},")]
        if len(notes) != 1:
            raise InputError(f"report.json has no single note on stretch row {name}")
        return worst, notes[0].startswith(f"stretch row {name}, missed")
    items = [item for item in report["checks"].get("spec", {}).get("items", []) if item.get("name") == name]
    if len(items) != 1 or items[0].get("status") not in ("pass", "fail"):
        raise InputError(f"report.json has no single pass or fail item for row {name}")
    return worst, items[0]["status"] == "fail"


def parameter(row, all_corners):
    name = row["name"]
    text = PARAMETERS.get(name) or row.get("about", name.replace("_", " "))
    text = text[0].upper() + text[1:]
    bench = row["figure"].split(".")[0]
    corners = row.get("corners")
    fewer = corners and bench not in OWN_CORNERS and set(corners) != set(all_corners)
    notes = []
    if row.get("samples"):
        notes.append(f"{row['samples']} mismatch samples" + ("" if fewer else " a corner"))
    if fewer:
        notes.append(", ".join(corners) + " only")
    return f"{text} ({', '.join(notes)})" if notes else text


def typical(entries, unit):
    plain = [value for where, value, _ in entries if where == TYPICAL]
    if plain:
        return quantity(plain[0], unit)
    samples = sorted(value for where, value, _ in entries if where.startswith(TYPICAL + " sample"))
    if not samples:
        return "not run at tt"
    if samples[0] == samples[-1]:
        return quantity(samples[0], unit)
    return f"{number(samples[0])} to {quantity(samples[-1], unit)}"


def characteristic(row, entries, run, all_corners, outcome):
    """Cells of one table row, with the worst value and verdict that signoff
    gave and the corners where values.csv holds that value."""
    bench = row["figure"].split(".")[0]
    cells = [parameter(row, all_corners), limit_text(row)]
    if outcome is None:
        cells += ["not measured", "not measured", ""]
        return cells + [VIEWS[bench], run]

    worst, missed = outcome
    unit = entries[0][2] if entries and entries[0][2] else row.get("unit", "")
    corners = [where for where, value, _ in entries if math.isclose(value, worst, rel_tol=1e-4, abs_tol=1e-9)]
    if not corners:
        raise InputError(f"row {row['name']}: values.csv holds no value {worst:g}, the worst in report.json")
    worst_text = quantity(worst, unit) + (", missed" if missed else "")
    where = OWN_CORNERS.get(bench) or ", ".join(corners)
    cells += [typical(entries, unit), worst_text, where, VIEWS[bench], run]
    return cells


# ----------------------------------------------------------------------------
#  Output
# ----------------------------------------------------------------------------

def list_table(lines, rows):
    lines += [".. list-table::", "   :header-rows: 1", f"   :widths: {WIDTHS}", ""]
    for row in [HEADER] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}" if text else "     -" for text in row[1:]]
    lines.append("")


def corner_text(corners):
    # no-break spaces keep each value with its unit when the text is wrapped
    parts = [f"{corner['name']} ({corner['vdd']:.2f}\u00a0V, {corner['temp']}\u00a0C)"
             for corner in corners]
    if len(parts) < 2:
        return "".join(parts)
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def render(folder, run, limits_path, own_path=None):
    if not run.strip() or "\n" in run:
        raise InputError("the run name must be one line of text")
    corners, rows = read_limits(limits_path)
    _, own_rows = read_limits(own_path) if own_path else (None, [])
    values = read_values(folder)
    report = read_report(folder)
    names = [corner["name"] for corner in corners]

    def cells(row):
        outcome = verdict(report, row["name"], row.get("stretch", False))
        return characteristic(row, values.get(row["name"], []), run, names, outcome)

    binding = [cells(row) for row in rows if not row.get("stretch")]
    stretch = [cells(row) for row in rows if row.get("stretch")]
    own = [cells(row) for row in own_rows]

    lines = [f".. Generated by doc/characteristics.py from {folder}. Run: {run}.", ""]
    lines += [textwrap.fill(
        "Every binding row of the specification is listed below with the figures of the run "
        "named in its last column. The worst value is taken over the corners "
        f"{corner_text(corners)}, unless the row names fewer, and over every mismatch sample "
        "where the row has them.", width=79, break_on_hyphens=False).replace("\u00a0", " "), ""]
    list_table(lines, binding)
    if stretch:
        lines += ["The stretch rows below are printed for information and gate nothing.", ""]
        list_table(lines, stretch)
    if own:
        lines += [textwrap.fill(
            "The design's own rows below hold margins that the specification does not name. "
            "The same run judges them, and they gate it as the binding rows do.", width=79), ""]
        list_table(lines, own)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet characteristics from a sign-off report folder.")
    parser.add_argument("folder", type=Path, help="signoff output folder, such as build/signoff/ikat_qtank")
    parser.add_argument("run", help="name of the run, such as 'CI run of commit abc1234'")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the rows and corners")
    parser.add_argument("--own", type=Path, default=OWN, help="configuration whose own [[spec]] rows get a table")
    parser.add_argument("--no-own", dest="own", action="store_const", const=None, help="leave the own rows out")
    arguments = parser.parse_args(argv)
    try:
        text = render(arguments.folder, arguments.run, arguments.limits, arguments.own)
    except InputError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
