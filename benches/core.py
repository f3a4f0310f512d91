# ============================================================================
#  core.py               cell conductance against DAC code at f0
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, measure


def run(corner):
    # whole top level with the input quiet, so the coil, its leads and the
    # neighbours' loads are all on the tank
    tank = bench.Tank(corner, "core bench")
    top = 2 ** bench.QCODE_BITS - 1
    tune = tank.tune_for(bench.MID_QCODE)
    onset = tank.onset(tune)
    backoff = bench.backoff_code(min(onset, top))
    tune = tank.tune_for(backoff)
    frequency = tank.peak(backoff, tune)

    conductance = [tank.resonance(code, tune)[1] for code in range(top + 1)]
    current = [tank.dac_current(code) for code in range(top + 1)]
    onset = next((code for code, value in enumerate(conductance) if value < 0), top + 1)
    rising = sum(1 for low, high in zip(conductance, conductance[1:]) if high >= low)

    bench.figure("tune_code", tune)
    bench.figure("onset_code", onset)
    bench.figure("peak_offset_mhz", abs(frequency - bench.F_PASS) / 1e6)
    for code in range(0, top + 1, 8):
        bench.figure(f"g_code_{code:02d}_ms", conductance[code] * 1e3)
    bench.figure(f"g_code_{top}_ms", conductance[top] * 1e3)
    # the tank loss is taken at code 0, where the cell draws only its bleed
    bench.figure("peak_ratio", (conductance[0] - min(conductance)) / conductance[0])
    bench.figure("nonmonotonic_steps", rising)
    bench.figure("dac_lsb_ua", (current[top] - current[0]) / top * 1e6)
    bench.figure("dac_dnl_lsb", measure.largest_dnl(current))

    # curve for the datasheet plots
    with open(corner.folder / "conductance.csv", "w") as table:
        table.write("code,conductance_ms\n")
        table.writelines(f"{code},{value * 1e3:.6g}\n" for code, value in enumerate(conductance))


bench.main(run)
