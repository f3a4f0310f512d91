# ============================================================================
#  largesignal.py        tank conductance rise and its causes
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, measure

RISE         = 0.122          # net conductance rise that costs 1 dB of output
FIRST_SWING  = 0.010          # V peak differential across the tank
SWING_STEP   = 0.050
LAST_SWING   = 1.0
SMALL_INPUT  = 0.004          # V peak differential at the source
MISS         = 0.02           # input-driven swing may fall this far short of the 1 dB swing
SETTLE       = 22e-9          # about six tank time constants
PERIODS      = 16
SAVED        = ("xdut.tp", "xdut.tn", "xdut.xcore.s1", "outp", "outn", "inp", "inn")


def transient(tank, codes, drive=0.0, amplitude=0.0):
    """Fundamentals of one fresh run, with a current of peak drive pushed
    into TP and out of TN, or with amplitude at the input source."""
    phasor = tank.driven(codes.backoff, codes.tune, SAVED, drive, amplitude, SETTLE, PERIODS)
    across = phasor["xdut.tp"] - phasor["xdut.tn"]
    return {"swing": abs(across),
            "conductance": (-1j * drive / across).real,
            "output": abs(phasor["outp"] - phasor["outn"]),
            "input": abs(phasor["inp"] - phasor["inn"]),
            "gate": abs(phasor["xdut.tp"] - phasor["xdut.xcore.s1"])}


def conductance_at_f0(tank, qcode, tune):
    tank.set_codes(qcode, tune)
    _, admittance = tank.admittance(bench.F_PASS, bench.F_PASS, 1)
    return admittance[0].real


def gate_source(tank, qcode, tune):
    tank.set_codes(qcode, tune)
    tank.session.run("op")
    return tank.session.vector("xdut.tp")[0].real - tank.session.vector("xdut.xcore.s1")[0].real


def run(corner):
    tank, codes = bench.searched_tank(corner, "large-signal bench")

    # small-signal cell conductance and follower gm/I
    quiet = conductance_at_f0(tank, codes.backoff, codes.tune)
    cell = conductance_at_f0(tank, 0, codes.tune) - quiet
    if quiet <= 0.0 or cell <= 0.0:
        raise bench.BenchError(f"net conductance {quiet:.4g} S and cell {cell:.4g} S at f0")
    low, high = codes.backoff - 1, codes.backoff + 1
    if low < 1:
        raise bench.BenchError(f"back-off code {codes.backoff} leaves no code below it")
    spread = gate_source(tank, high, codes.tune) - gate_source(tank, low, codes.tune)
    gm_over_i = math.log(high / low) / spread

    # conductance against tank swing, driven by the probe
    first_run = tank.runs
    points = []
    target, conductance = FIRST_SWING, quiet
    while not points or points[-1]["conductance"] < (1 + RISE) * points[0]["conductance"]:
        if target > LAST_SWING:
            raise bench.BenchError(f"the net conductance rises less than {RISE:.1%} "
                                   f"up to {points[-1]['swing']:.3f} V")
        points.append(transient(tank, codes, drive=target * conductance))
        target = points[-1]["swing"] + SWING_STEP
        conductance = points[-1]["conductance"]
    swings = [point["swing"] for point in points]
    conductances = [point["conductance"] for point in points]
    tank_1db = measure.rise_point(swings, conductances, RISE)
    _, slope = measure.square_fit(swings, conductances, tank_1db)

    # buffer loss
    losses = [20 * math.log10(point["swing"] / point["output"]) for point in points]
    loss_1db = measure.at_amplitude(swings, losses, tank_1db)

    # gm stage, driven from the input, with the probe off
    def transconductance(point):
        current = measure.at_amplitude(swings, conductances, point["swing"]) * point["swing"]
        return current / point["input"]

    # The input-driven swing is aimed just below the 1 dB swing, because the
    # conductance curve may end only a little above it.
    aim = tank_1db * (1 - MISS / 2)
    small = transient(tank, codes, amplitude=SMALL_INPUT)
    amplitude = SMALL_INPUT * aim / small["swing"] * (1 + RISE)
    for _ in range(3):
        large = transient(tank, codes, amplitude=amplitude)
        if abs(large["swing"] / aim - 1) < MISS / 2:
            break
        amplitude *= aim / large["swing"]
    else:
        raise bench.BenchError(f"input drive reached {large['swing']:.4f} V of tank swing, "
                               f"not {aim:.4f} V")

    # cell coefficient at the 1 dB swing
    gate = measure.at_amplitude(swings, [point["gate"] for point in points], tank_1db)
    fall = (measure.at_amplitude(swings, conductances, tank_1db) - conductances[0]) / cell

    bench.figure("g_small_ms", conductances[0] * 1e3)
    bench.figure("rise_ms_per_v2", slope * 1e3)
    bench.figure("tank_1db_mv", tank_1db * 1e3)
    bench.figure("buffer_loss_db", losses[0])
    bench.figure("buffer_loss_1db_db", loss_1db)
    output_1db = tank_1db / 10 ** (loss_1db / 20)
    bench.figure("tank_limited_op1db_dbm", measure.dbm(output_1db, bench.LOAD_OHM))
    bench.figure("gm_share_db", 20 * math.log10(transconductance(small) / transconductance(large)))
    bench.figure("g_cell_ms", cell * 1e3)
    bench.figure("gs_amplitude_mv", gate * 1e3)
    bench.figure("gs_fraction", gate / (tank_1db / 2))
    bench.figure("gm_over_i", gm_over_i)
    bench.figure("cell_c", fall / (gm_over_i * gate) ** 2)
    bench.figure("tran_runs", tank.runs - first_run)


bench.main(run)
