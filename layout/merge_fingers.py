# ============================================================================
#  merge_fingers.py      parallel fingers of an extraction as one device
# ============================================================================
"""Magic writes one device a finger. Fingers with the same model, width,
length and nets (drain and source in either order) become one instance with
m = k, mult = k and the mean of their junction terms, so the totals are
unchanged and ngspice evaluates one device in place of k."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TERMS = ("ad", "as", "pd", "ps")
FET = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found[1]) * SUFFIX.get(found[2] or "", 1.0)


def parameters(text):
    values = {}
    for item in text.split():
        name, _, value = item.partition("=")
        if not value:
            raise ValueError(f"parameter without a value: {item!r}")
        values[name.lower()] = number(value)
    return values


def merge(lines):
    groups = OrderedDict()
    rest = []
    for line in lines:
        found = FET.match(line)
        if not found:
            rest.append(line)
            continue
        name, drain, gate, source, body, model, tail = found.groups()
        values = parameters(tail)
        if values.get("m", 1) != 1 or values.get("mult", 1) != 1 or "nf" in values:
            raise ValueError(f"{name} is already a multiple device")
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        key = (model, drain, gate, source, body, values["w"], values["l"])
        groups.setdefault(key, []).append((name, values))

    merged = []
    for (model, drain, gate, source, body, width, length), fingers in groups.items():
        count = len(fingers)
        terms = " ".join(f"{term}={sum(v.get(term, 0.0) for _, v in fingers) / count:.6g}" for term in TERMS)

        # The k copies made by m share one mismatch draw. The kit divides that
        # draw by sqrt(l w mult), so mult = k gives the sigma of the whole width.
        merged.append(f"{fingers[0][0]} {drain} {gate} {source} {body} {model} {terms} "
                      f"w={width:.6g} l={length:.6g} m={count} mult={count}")

    # devices go just after the subcircuit line, ahead of the capacitors
    start = next(index for index, line in enumerate(rest) if line.lower().startswith(".subckt"))
    return rest[:start + 1] + merged + rest[start + 1:], sum(len(f) for f in groups.values()), len(merged)


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{source} has continuation lines, which this script does not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source} holds no subcircuit")
    try:
        result, fingers, devices = merge(lines)
    except ValueError as error:
        sys.exit(f"{source}: {error}")
    Path(target).write_text("\n".join(result) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
