# ============================================================================
#  buffer.py             buffer loss into 100 ohm at f0
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, model
from qtank.ngspice import Session


def run(corner):
    # the buffer with the bias that feeds it, its pins driven about VDD
    session = Session()
    stage = model.buffer_stage(session, corner)
    bench.figure("gain_open_db", 20 * math.log10(stage["a_open"]))
    bench.figure("r_out_ohm", stage["r_out"])
    bench.figure("loss_db", -20 * math.log10(stage["a_loaded"]))

    # capacitance that each tank pin sees, loaded, for the tuning budget
    session.run(f"alter RLD = {bench.LOAD_OHM}")
    session.run(f"ac lin 1 {bench.F_PASS} {bench.F_PASS}")
    pins = session.vector("tp")[0] - session.vector("tn")[0]
    into = (-session.vector("i(vbp)")[0] + session.vector("i(vbn)")[0]) / 2
    bench.figure("c_in_ff", 2 * (into / pins).imag / (2 * math.pi * bench.F_PASS) * 1e15)

    # follower source level, which sets the p-well junction's reverse bias
    session.run("op")
    level = (session.vector("outp")[0].real + session.vector("outn")[0].real) / 2
    bench.figure("well_bias_v", corner.vdd - level)


bench.main(run)
