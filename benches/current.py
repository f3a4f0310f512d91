# ============================================================================
#  current.py            supply current with test mode off
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench

SETTLE = 20e-9
WINDOW = 40e-9


def supply_current(tank, codes):
    """Mean VDD current in mA at each back-off code, from a transient,
    because a failed operating point would pass silently."""
    results = []
    for qcode in codes.neighbours:
        tank.fresh(qcode, codes.tune)
        tank.session.run(f"tran 20p {SETTLE + WINDOW}")
        time = tank.session.vector("time").real
        current = -tank.session.vector("vsup#branch").real
        inside = time >= SETTLE
        if inside.sum() < 100:
            raise bench.BenchError("too few points in the current window")
        # four whole ripple periods
        average = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        results.append({"idd": average * 1e3})
    return results


def run(corner):
    tank, codes = bench.searched_tank(corner, "current bench")
    bench.report_worst(supply_current(tank, codes), "idd", "idd", "ma", max)

    # the gm stage and buffer mirror IREF, so its top tolerance raises the current
    high = bench.IREF_A * (1 + bench.IREF_TOLERANCE)
    tank = bench.Tank(corner, "current bench, IREF high", iref=high)
    codes = tank.find_codes()
    bench.figure("iref_high_ua", high * 1e6)
    bench.report_worst(supply_current(tank, codes), "idd", "idd_iref_high", "ma", max)


bench.main(run)
