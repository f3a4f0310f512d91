# ============================================================================
#  coilmargin.py         coil loss that the onset window tolerates
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, search

# coil_loss in hundredths
NOMINAL  = 100
LOSSY    = 110
LOWEST   = 50                       # Q 16
HIGHEST  = 200                      # Q 4
TRIES    = 8                        # enough for the widest bracket, 151 values
MARGIN   = 4                        # codes that onset-1 and onset+1 keep inside the window
NO_ONSET = 2 ** bench.QCODE_BITS    # printed where no code reaches onset


def run(corner):
    onsets = {}
    with open(corner.folder / "steps.csv", "w") as steps:
        steps.write("coil_loss,tune_code,onset_code\n")
        search_edges(corner, onsets, steps)


def search_edges(corner, onsets, steps):
    # one tank a coil_loss, each in a fresh session
    def onset_at(hundredths):
        if hundredths not in onsets:
            loss = hundredths / 100
            tank = bench.Tank(corner, f"coil margin bench at coil_loss {loss:.2f}", coil_loss=loss)
            try:
                codes = tank.find_codes(window=False)
                onsets[hundredths] = codes.onset
                steps.write(f"{loss:.2f},{codes.tune},{codes.onset}\n")
            except bench.NoOnsetError:
                onsets[hundredths] = None
                steps.write(f"{loss:.2f},,\n")
            steps.flush()
        return onsets[hundredths]

    def clear_of_top(hundredths):
        onset = onset_at(hundredths)
        return onset is not None and bench.window_room(onset)[1] >= MARGIN

    def reaches(hundredths):
        return onset_at(hundredths) is not None

    # the nominal and lossy coils narrow the bracket of each edge
    def edge(predicate, what):
        low, high = LOWEST, HIGHEST
        for anchor in (NOMINAL, LOSSY):
            if predicate(anchor):
                low = max(low, anchor)
            else:
                high = min(high, anchor - 1)
        if low > high:
            raise bench.BenchError(f"{what} at coil_loss {LOSSY / 100} but not at {NOMINAL / 100}")
        found = search.highest_true(predicate, low, high, TRIES)
        if found < LOWEST:
            raise bench.BenchError(f"no coil_loss from {LOWEST / 100} up gives {what}")
        if found == HIGHEST:
            raise bench.BenchError(f"coil_loss {HIGHEST / 100}, the search's end, still gives {what}")
        return found

    window = edge(clear_of_top, f"an onset+1 at most code {bench.WINDOW_HIGH - MARGIN}")
    room_below, _ = bench.window_room(onsets[window])
    if room_below < MARGIN:
        raise bench.BenchError(f"onset {onsets[window]} at coil_loss {window / 100} leaves onset-1 "
                               f"only {room_below} codes above the window's low end")
    onset = edge(reaches, "an onset")

    for name, hundredths in (("nominal", NOMINAL), ("lossy", LOSSY)):
        found = onsets[hundredths]
        bench.figure(f"onset_{name}", NO_ONSET if found is None else found)
    bench.figure("coil_loss_window", window / 100)
    bench.figure("coil_q_window", bench.coil_q(window / 100))
    bench.figure("onset_window", onsets[window])
    bench.figure("coil_loss_onset", onset / 100)
    bench.figure("coil_q_onset", bench.coil_q(onset / 100))
    bench.figure("coil_losses_simulated", len(onsets))


bench.main(run)
