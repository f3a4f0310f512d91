# ============================================================================
#  drift.py              codes found at one temperature, run at the other
# ============================================================================

import dataclasses
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, measure

COLD = -40.0
HOT  = 85.0


def at_temperature(corner, temp):
    """The corner's process, supply and passives at another temperature."""
    text = corner.header.read_text()
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.M)
    if count != 1:
        raise bench.BenchError(f"{corner.header} has {count} .temp lines, not one")
    header = corner.folder / f"header_{temp:+.0f}C.spice"
    header.write_text(text)
    return dataclasses.replace(corner, temp=temp, header=header)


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


def run(corner):
    # a corner's params drift_cold and drift_hot narrow the step, and
    # coil_tc gives a coil whose loss follows its metal
    cold = bench.corner_parameter("drift_cold")
    hot = bench.corner_parameter("drift_hot")
    coil_tc = bench.corner_parameter("coil_tc")
    corners = {"cold": at_temperature(corner, COLD if cold is None else cold),
               "hot": at_temperature(corner, HOT if hot is None else hot)}
    coils = {label: {} if coil_tc is None else {"coil_loss": bench.metal_coil_loss(end.temp, coil_tc)}
             for label, end in corners.items()}
    codes = {}
    for label, end in corners.items():
        if coil_tc is not None:
            bench.figure(f"coil_loss_{label}", coils[label]["coil_loss"])
        codes[label] = bench.Tank(end, f"drift bench at {end.temp:g} C", **coils[label]).find_codes()
        bench.figure(f"tune_{label}", codes[label].tune)
        bench.figure(f"onset_{label}", codes[label].onset)
        bench.figure(f"backoff_{label}", codes[label].backoff)

    # one ngspice session a process, so each end is loaded again to run the
    # other end's codes
    everything = []
    for searched, operated in (("cold", "hot"), ("hot", "cold")):
        tank = bench.Tank(corners[operated], f"drift bench at {corners[operated].temp:g} C", **coils[operated])
        results = operate(tank, codes[searched])
        way = f"{searched}_to_{operated}"
        bench.figure(f"{way}_rejection_db", measure.worst(results, "rejection", pick=min)[0])
        bench.figure(f"{way}_gain_db", measure.worst(results, "gain", pick=min)[0])
        bench.figure(f"{way}_q_low", measure.worst(results, "q", pick=min)[0])
        bench.figure(f"{way}_q_high", measure.worst(results, "q", pick=max)[0])
        bench.figure(f"{way}_conductance_ms", measure.worst(results, "conductance", pick=min)[0] * 1e3)
        everything += results

    bench.figure("onset_shift", codes["hot"].onset - codes["cold"].onset)
    bench.figure("rejection_db", measure.worst(everything, "rejection", pick=min)[0])
    bench.figure("gain_db", measure.worst(everything, "gain", pick=min)[0])
    bench.figure("q_low", measure.worst(everything, "q", pick=min)[0])
    bench.figure("q_high", measure.worst(everything, "q", pick=max)[0])
    bench.figure("conductance_ms", measure.worst(everything, "conductance", pick=min)[0] * 1e3)


bench.main(run)
