# ============================================================================
#  load.py               tank and gain against the output load
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, measure

# loads other than the rated 100 ohm, each a fresh deck
LOADS = (
    ("light",      {"load": 200.0}),
    ("open",       {"load": None}),
    ("capacitive", {"load_farad": 0.5e-12}),
)

PROBE = """* output probe, 1 A into OUTP and out of OUTN when raised
IOUT outn outp dc 0 ac 0
"""


def operate(tank, codes, label):
    """Peak, loaded Q, gain and net conductance at the nominal back-off
    code, and the least conductance over the three back-off codes."""
    freq, gain = tank.response(codes.backoff, codes.tune)
    bench.figure(f"{label}_peak_mhz", measure.peak(freq, gain) / 1e6)
    bench.figure(f"{label}_q_loaded", measure.loaded_q(freq, gain))
    bench.figure(f"{label}_gain_db", measure.gain_db(freq, gain, bench.F_PASS))

    conductances = [tank.resonance(qcode, codes.tune)[1] for qcode in codes.neighbours]
    bench.figure(f"{label}_conductance_ms", conductances[1] * 1e3)
    least = min(conductances)
    bench.figure(f"{label}_least_conductance_ms", least * 1e3)
    return least


def output_impedance(tank, codes):
    """Differential impedance into the output pins at F_PASS, input quiet."""
    tank.set_codes(codes.backoff, codes.tune)
    tank.sources(probe=False, signal=False)
    tank.session.run("alter IOUT acmag = 1")
    tank.session.run(f"ac lin 1 {bench.F_PASS} {bench.F_PASS}")
    return complex((tank.session.vector("outp") - tank.session.vector("outn"))[0])


def run(corner):
    tank, codes = bench.searched_tank(corner, "load bench")
    least = [operate(tank, codes, "rated")]
    del tank

    # one ngspice session a process, so each load is a new tank after the last
    for label, options in LOADS:
        least.append(operate(bench.Tank(corner, f"load bench, {label} load", **options), codes, label))
    bench.figure("least_conductance_ms", min(least) * 1e3)

    impedance = output_impedance(bench.Tank(corner, "load bench, output probe", load=None, extra=PROBE), codes)
    bench.figure("output_resistance_ohm", impedance.real)
    bench.figure("output_reactance_ohm", impedance.imag)


bench.main(run)
