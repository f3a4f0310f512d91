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
TRIES        = 6
TOLERANCE    = 0.03           # dB of output compression about the 1 dB point
SETTLE       = 22e-9          # about six tank time constants
PERIODS      = 16
SAVED        = ("xdut.tp", "xdut.tn", "xdut.xcore.s1", "outp", "outn", "inp", "inn")


def transient(tank, codes, drive=0.0, amplitude=0.0):
    """Fundamentals of one fresh run, with a current of peak drive pushed
    into TP and out of TN, or with amplitude at the input source."""
    phasor = tank.driven(codes.backoff, codes.tune, SAVED, drive, amplitude, SETTLE, PERIODS)
    across = phasor["xdut.tp"] - phasor["xdut.tn"]
    return {"tank": abs(across),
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
                                   f"up to {points[-1]['tank']:.3f} V")
        points.append(transient(tank, codes, drive=target * conductance))
        target = points[-1]["tank"] + SWING_STEP
        conductance = points[-1]["conductance"]
    swings = [point["tank"] for point in points]
    conductances = [point["conductance"] for point in points]
    tank_1db = measure.rise_point(swings, conductances, RISE)
    _, slope = measure.square_fit(swings, conductances, tank_1db)

    # buffer loss
    losses = [20 * math.log10(point["tank"] / point["output"]) for point in points]
    loss_1db = measure.at_amplitude(swings, losses, tank_1db)

    # The input drive is raised until the output has compressed 1 dB, as in
    # the compression bench, and the fall is split between the stages there.
    small = transient(tank, codes, amplitude=SMALL_INPUT)
    amplitude = SMALL_INPUT * tank_1db / small["tank"]
    for _ in range(TRIES):
        large = transient(tank, codes, amplitude=amplitude)
        while points[-1]["tank"] < large["tank"]:
            if points[-1]["tank"] > LAST_SWING:
                raise bench.BenchError(f"input drive took the tank to {large['tank']:.3f} V")
            target = points[-1]["tank"] + SWING_STEP
            points.append(transient(tank, codes, drive=target * points[-1]["conductance"]))
        swings = [point["tank"] for point in points]
        conductances = [point["conductance"] for point in points]
        shares = measure.compression_shares(small, large, conductances[0],
                                            measure.at_amplitude(swings, conductances, large["tank"]))
        if abs(shares["total"] - 1.0) < TOLERANCE:
            break
        # the fall grows as the square of the drive
        amplitude *= math.sqrt(1.0 / shares["total"]) if shares["total"] > 0.1 else 2.0
    else:
        raise bench.BenchError(f"input drive reached {shares['total']:.3f} dB of compression, not 1 dB")

    # cell coefficient at the 1 dB swing
    gate = measure.at_amplitude(swings, [point["gate"] for point in points], tank_1db)
    fall = (measure.at_amplitude(swings, conductances, tank_1db) - conductances[0]) / cell

    bench.figure("g_small_ms", conductances[0] * 1e3)
    bench.figure("rise_ms_per_v2", slope * 1e3)
    bench.figure("tank_rise_mv", tank_1db * 1e3)
    bench.figure("buffer_loss_db", losses[0])
    bench.figure("buffer_loss_1db_db", loss_1db)
    output_1db = tank_1db / 10 ** (loss_1db / 20)
    bench.figure("tank_limited_op1db_dbm", measure.dbm(output_1db, bench.LOAD_OHM))
    bench.figure("compression_tank_mv", large["tank"] * 1e3)
    bench.figure("compression_op1db_dbm", measure.dbm(large["output"], bench.LOAD_OHM))
    bench.figure("cell_share_db", shares["cell"])
    bench.figure("gm_share_db", shares["gm"])
    bench.figure("buffer_share_db", shares["buffer"])
    bench.figure("g_cell_ms", cell * 1e3)
    bench.figure("gs_amplitude_mv", gate * 1e3)
    bench.figure("gs_fraction", gate / (tank_1db / 2))
    bench.figure("gm_over_i", gm_over_i)
    bench.figure("cell_c", fall / (gm_over_i * gate) ** 2)
    bench.figure("tran_runs", tank.runs - first_run)


bench.main(run)
