# ============================================================================
#  compression.py        output 1 dB compression at 1950 MHz
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, measure


def run(corner):
    tank, codes = bench.searched_tank(corner, "compression bench")

    # Neighbouring onsets often back off to the same code, which is swept once.
    sweeps = {}
    for qcode in codes.neighbours:
        if qcode not in sweeps:
            sweeps[qcode] = bench.compression_sweep(lambda amplitude: tank.tone(qcode, codes.tune, amplitude))
    curves = [sweeps[qcode] for qcode in codes.neighbours]
    results = [{"op1db": measure.compression_point(pin, pout)} for pin, pout in curves]
    bench.report_worst(results, "op1db", "op1db", "dbm", min)

    # curve for the datasheet plot, at the nominal back-off code
    table = np.column_stack(curves[1])
    np.savetxt(corner.folder / "compression_curve.csv", table, delimiter=",", fmt="%.6g",
               header="pin_dbm,pout_dbm", comments="")


bench.main(run)
