# ============================================================================
#  latched.py            a code latched elsewhere, operated at this corner
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, measure


def run(corner):
    try:
        latched = int(os.environ["QTANK_LATCHED_CODE"])
    except (KeyError, ValueError) as error:
        raise bench.BenchError(f"QTANK_LATCHED_CODE must hold the latched DAC code: {error}") from error
    if not 0 <= latched < 2 ** bench.QCODE_BITS:
        raise bench.BenchError(f"latched code {latched} is outside the DAC")

    # this corner's own codes, for comparison
    tank, codes = bench.searched_tank(corner, "latched-code bench")

    tune = tank.tune_for(latched)
    _, conductance = tank.resonance(latched, tune)
    freq, gain = tank.response(latched, tune)
    bench.figure("latched_code", latched)
    bench.figure("latched_tune_code", tune)
    bench.figure("latched_conductance_ms", conductance * 1e3)
    bench.figure("latched_q_loaded", measure.loaded_q(freq, gain))
    bench.figure("latched_gain_db", measure.gain_db(freq, gain, bench.F_PASS))
    bench.figure("latched_rejection_db", measure.rejection_db(freq, gain))


bench.main(run)
