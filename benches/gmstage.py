# ============================================================================
#  gmstage.py            gm stage transconductance into shorted drains
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, model
from qtank.measure import MeasurementError
from qtank.ngspice import Session


def run(corner):
    # block deck of the model bench, tank pins held at VDD
    session = Session()
    stage = model.gm_stage(session, corner)
    bench.figure("gm_ms", stage["gm"] * 1e3)
    bench.figure("g_in_ms", stage["g_in"] * 1e3)
    bench.figure("c_in_ff", stage["c_in"] * 1e15)

    # Load of each tank pin on the tank, from a differential drive on the
    # drain sources with the inputs quiet. A source's AC value lowers its
    # minus node, so TP moves by -0.5 V.
    for command in ("alter VINP acmag = 0", "alter VINN acmag = 0",
                    "alter VTP acmag = 0.5", "alter VTN acmag = 0.5", "alter VTN acphase = 180"):
        session.run(command)
    session.run(f"ac lin 1 {bench.F_PASS} {bench.F_PASS}")
    swing = session.vector("tp")[0] - session.vector("vdd")[0]
    if abs(swing) <= 0:
        raise MeasurementError("no swing at the tank pins")
    admittance = session.vector("i(vtp)")[0] / swing
    bench.figure("c_out_ff", admittance.imag / (2 * math.pi * bench.F_PASS) * 1e15)
    bench.figure("g_out_us", admittance.real * 1e6)


bench.main(run)
