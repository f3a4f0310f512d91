# ============================================================================
#  drift.py              codes found at one condition, run at another
# ============================================================================

import dataclasses
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, measure

COLD = -40.0
HOT  = 85.0

# the kit's top-metal coefficient and the select that suits it
METAL_TC     = 3.5e-3
METAL_COILTC = 2

# temperature coefficients of the bench reference that the part holds
IREF_TCS       = (-1.5e-3, 3.3e-3)
REFERENCE_TEMP = 27.0


@dataclasses.dataclass
class End:
    label: str
    corner: bench.Corner
    options: dict


def rewritten(corner, name, pattern, line):
    """The corner's header with one line replaced, in a file of its own."""
    text, count = re.subn(pattern, line, corner.header.read_text(), flags=re.M)
    if count != 1:
        raise bench.BenchError(f"{corner.header} has {count} lines matching {pattern}, not one")
    header = corner.folder / f"header_{name}.spice"
    header.write_text(text)
    return header


def at_temperature(corner, temp):
    """The corner's process, supply and passives at another temperature."""
    header = rewritten(corner, f"{temp:+.0f}C", r"^\.temp\s+\S+\s*$", f".temp {temp:g}")
    return dataclasses.replace(corner, temp=temp, header=header)


def at_supply(corner, vdd):
    """The corner's process, temperature and passives at another supply."""
    header = rewritten(corner, f"{vdd:.2f}V".replace(".", "p"), r"^\.param\s+vdd\s*=\s*\S+\s*$",
                       f".param vdd={vdd:g}")
    return dataclasses.replace(corner, vdd=vdd, header=header)


def temperature_ends(corner, coil_tc=None, coiltc=0, iref_tc=0.0):
    """Both ends of the temperature range, each with its coil loss and
    reference current. A corner's params drift_cold and drift_hot narrow
    the step."""
    cold = bench.corner_parameter("drift_cold")
    hot = bench.corner_parameter("drift_hot")
    ends = []
    for label, temp in (("cold", COLD if cold is None else cold), ("hot", HOT if hot is None else hot)):
        options = {"coiltc": coiltc, "iref": bench.IREF_A * (1 + iref_tc * (temp - REFERENCE_TEMP))}
        if coil_tc is not None:
            options["coil_loss"] = bench.metal_coil_loss(temp, coil_tc)
        ends.append(End(label, at_temperature(corner, temp), options))
    return ends


def supply_ends(corner, coiltc=0):
    return [End(label, at_supply(corner, vdd), {"coiltc": coiltc})
            for label, vdd in zip(("low", "high"), bench.SUPPLY_RANGE)]


def operate(tank, codes):
    """Gain, rejection, signed loaded Q and net conductance of a tank at
    another end's tuning and back-off codes."""
    results = []
    for qcode in codes.neighbours:
        _, conductance = tank.resonance(qcode, codes.tune)
        freq, gain = tank.response(qcode, codes.tune)
        results.append({
            "qcode": qcode,
            "gain": measure.gain_db(freq, gain, bench.F_PASS),
            "rejection": measure.rejection_db(freq, gain),
            "q": measure.signed_q(measure.loaded_q(freq, gain), conductance),
            "conductance": conductance,
        })
    return results


def tank_at(end):
    corner = end.corner
    return bench.Tank(corner, f"drift bench at {corner.temp:g} C, {corner.vdd:g} V", **end.options)


def worst_figures(prefix, results):
    bench.figure(f"{prefix}rejection_db", measure.worst(results, "rejection", pick=min)[0])
    bench.figure(f"{prefix}gain_db", measure.worst(results, "gain", pick=min)[0])
    bench.figure(f"{prefix}q_low", measure.worst(results, "q", pick=min)[0])
    bench.figure(f"{prefix}q_high", measure.worst(results, "q", pick=max)[0])
    bench.figure(f"{prefix}conductance_ms", measure.worst(results, "conductance", pick=min)[0] * 1e3)


def drift(ends, prefix=""):
    """Search at each end, run each end's codes at the other, and print the
    figures of each way and the worst of both. Returns every result."""
    codes = {}
    for end in ends:
        for name, value in sorted(end.options.items()):
            if name in ("coil_loss", "iref"):
                bench.figure(f"{prefix}{name}_{end.label}", value * (1e6 if name == "iref" else 1))
        codes[end.label] = tank_at(end).find_codes()
        bench.figure(f"{prefix}tune_{end.label}", codes[end.label].tune)
        bench.figure(f"{prefix}onset_{end.label}", codes[end.label].onset)
        bench.figure(f"{prefix}backoff_{end.label}", codes[end.label].backoff)

    # one ngspice session a process, so each end is loaded again to run the
    # other end's codes
    everything = []
    for searched, operated in ((ends[0], ends[1]), (ends[1], ends[0])):
        results = operate(tank_at(operated), codes[searched.label])
        worst_figures(f"{prefix}{searched.label}_to_{operated.label}_", results)
        everything += results

    bench.figure(f"{prefix}onset_shift", codes[ends[1].label].onset - codes[ends[0].label].onset)
    return everything


def run(corner, mode):
    if mode == "temperature":
        # corner params: coil_tc gives a coil whose loss follows its metal,
        # coiltc the select and iref_tc the bench reference's coefficient
        coiltc = bench.corner_parameter("coiltc")
        iref_tc = bench.corner_parameter("iref_tc")
        results = drift(temperature_ends(corner, bench.corner_parameter("coil_tc"),
                                         0 if coiltc is None else int(coiltc),
                                         0.0 if iref_tc is None else iref_tc))
    elif mode == "coil":
        coil_tc = bench.corner_parameter("coil_tc")
        coiltc = bench.corner_parameter("coiltc")
        results = drift(temperature_ends(corner, METAL_TC if coil_tc is None else coil_tc,
                                         METAL_COILTC if coiltc is None else int(coiltc)))
    elif mode == "supply":
        results = drift(supply_ends(corner))
    elif mode == "iref":
        results = []
        for tc in IREF_TCS:
            prefix = f"tc{tc * 1e3:+.1f}_".replace("+", "p").replace("-", "m").replace(".", "p")
            results += drift(temperature_ends(corner, iref_tc=tc), prefix)
    else:
        raise bench.BenchError(f"unknown drift mode {mode}")
    worst_figures("", results)


if len(sys.argv) > 2:
    sys.exit(f"usage: {sys.argv[0]} [temperature|coil|supply|iref]")
bench.main(lambda corner: run(corner, sys.argv[1] if len(sys.argv) > 1 else "temperature"))
