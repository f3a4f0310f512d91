# ============================================================================
#  compression.py        output 1 dB compression at 1950 MHz
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, measure

FIRST_AMPLITUDE = 0.008       # V peak differential at the source
STEP_DB         = 3.0
LAST_AMPLITUDE  = 1.2
STOP_AFTER_DB   = 1.6         # compression at which the sweep may end
SETTLE          = 22e-9       # about six tank time constants
WINDOW          = 8e-9


def sweep(tank, qcode, tune):
    pin, pout = [], []
    amplitude = FIRST_AMPLITUDE
    while amplitude <= LAST_AMPLITUDE:
        tank.fresh(qcode, tune, amplitude)
        tank.session.run(f"tran 5p {SETTLE + WINDOW} 0 5p")
        time = tank.session.vector("time").real
        out = tank.session.vector("outp").real - tank.session.vector("outn").real
        pins = tank.session.vector("inp").real - tank.session.vector("inn").real
        span = (SETTLE, SETTLE + WINDOW)
        pin.append(measure.dbm(measure.tone_amplitude(time, pins, bench.F_PASS, *span), bench.LOAD_OHM))
        pout.append(measure.dbm(measure.tone_amplitude(time, out, bench.F_PASS, *span), bench.LOAD_OHM))
        small = pout[0] - pin[0]
        if len(pin) > 3 and small - (pout[-1] - pin[-1]) > STOP_AFTER_DB:
            break
        amplitude *= 10 ** (STEP_DB / 20)
    return pin, pout


def run(corner):
    tank, codes = bench.searched_tank(corner, "compression bench")

    results = []
    curves = []
    for qcode in codes.neighbours:
        pin, pout = sweep(tank, qcode, codes.tune)
        curves.append((pin, pout))
        results.append({"op1db": measure.compression_point(pin, pout)})
    bench.report_worst(results, "op1db", "op1db", "dbm", min)

    # curve for the datasheet plot, at the nominal back-off code
    table = np.column_stack(curves[1])
    np.savetxt(corner.folder / "compression_curve.csv", table, delimiter=",", fmt="%.6g",
               header="pin_dbm,pout_dbm", comments="")


bench.main(run)
