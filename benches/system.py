# ============================================================================
#  system.py             whole resonator with its sequencer in d_cosim
# ============================================================================

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, measure, readers
from qtank.ngspice import run_batch

# Verilator runs in the ngspice process, where Icarus adds a thread hand-over at every time point
MODEL = bench.ROOT / "build" / "cosim" / "qtank_seq_cosim.so"

# timeline, in seconds
RESET_END   = 100e-9
TEST_START  = 200e-9
TEST_END    = 4.94e-6       # the search takes 231 cycles of 20 ns
QUIET       = (5.00e-6, 5.04e-6)
TONE_PASS   = (5.04e-6, 5.29e-6)
RING        = (5.292e-6, 5.297e-6, 5.302e-6, 5.307e-6)
SETTLED     = (5.36e-6, 5.40e-6)
TONE_STOP   = (5.40e-6, 5.65e-6)
STOP        = 5.66e-6
AMPLITUDE   = 0.010         # V peak differential at the source
RAMP        = 1e-9

# a quiet tank above this, at the tank nodes, counts as oscillation
QUIET_LIMIT = 2e-3
SCAN        = np.arange(1.0e9, 4.0e9, 20e6)

LOGIC = f"""
* ---------------------------------------------------------------- sequencer
VCLK  clk_a   0 pulse(0 {{vdd}} 10n 100p 100p 9.9n 20n)
VRST  rst_a   0 pwl(0 0 {RESET_END} 0 {RESET_END + 100e-12} {{vdd}})
VTEN  ten_a   0 pwl(0 0 {TEST_START} 0 {TEST_START + 100e-12} {{vdd}} {TEST_END} {{vdd}} {TEST_END + 100e-12} 0)
ACLK  [clk_a rst_a ten_a flag] [clk rst_n test_en flag_d] to_logic
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)

ASEQ  [clk rst_n test_en flag_d]
+     [d5 d4 d3 d2 d1 d0 dtest dkick dhrst dcclk ddone derror o6 o5 o4 o3 o2 o1 o0]
+     sequencer
.model sequencer d_cosim(simulation="{MODEL}" delay=10p)

AOUT  [d5 d4 d3 d2 d1 d0 dtest dkick dhrst dcclk]
+     [lq5 lq4 lq3 lq2 lq1 lq0 ltest lkick lhrst lcclk] to_pins
AMON  [ddone derror o6 o5 o4 o3 o2 o1 o0]
+     [done_a error_a o6_a o5_a o4_a o3_a o2_a o1_a o0_a] to_pins
.model to_pins dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p)

"""


def burst(start, stop, freq):
    """A sine burst with raised-cosine edges, half the amplitude per side."""
    gate = (f"(0.5-0.5*cos(pi*min(max((time-{start})/{RAMP},0),1)))"
            f"*(0.5-0.5*cos(pi*min(max(({stop}-time)/{RAMP},0),1)))")
    return f"{AMPLITUDE / 2}*sin(2*pi*{freq}*time)*{gate}"


def system_deck(corner, tune):
    bursts = burst(*TONE_PASS, bench.F_PASS) + " + " + burst(*TONE_STOP, bench.F_STOP)
    # One source a side carries both bursts. Two stacked sources left a node
    # with no conductance between them, which stopped KLU's transient.
    tones = (f"BINP sp 0 v = {bursts}\n"
             f"BINN sn 0 v = -({bursts})\n")
    saves = "outp outn xdut.tp xdut.tn done_a error_a o6_a o5_a o4_a o3_a o2_a o1_a o0_a lq5 lq4 lq3 lq2 lq1 lq0"
    control = f"""
{LOGIC}
{tones}
* KLU takes about 8 % off this, the longest run; .noise stays on the default solver
* KLU keeps the pivots of its last full factorization for every later step,
* so each pivot must be at least half its column's largest entry when chosen.
.option klu pivrel=0.5

.control
set num_threads=1
save {saves}
tran 20p {STOP} 0 20p
set wr_vecnames
set wr_singlescale
wrdata {corner.folder}/system.txt {saves}
.endc
"""
    return bench.deck(corner, "system bench", tune=tune, sequencer=True, extra=control)


def level(data, name, at, vdd):
    index = np.searchsorted(data["time"], at)
    return data[name][min(index, len(data["time"]) - 1)] > 0.5 * vdd


def strongest(time, values, window):
    return max(measure.tone_amplitude(time, values, freq, *window) for freq in SCAN)


def run(corner):
    if not MODEL.is_file():
        raise bench.BenchError(f"{MODEL} is missing; build it with make cosim")

    # small-signal onset and tuning of this very sample, from AC
    _, codes = bench.searched_tank(corner, "system bench, small-signal part")

    # the whole circuit with its sequencer, one analysis in its own process
    path = corner.folder / "system.sp"
    path.write_text(system_deck(corner, codes.tune))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_batch(path, cwd=corner.folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    data = readers.read_wrdata(corner.folder / "system.txt", scale="time")

    # d_cosim cuts steps at logic events, which leaves repeated time points
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    data = {name: values[keep] for name, values in data.items()}
    time = data["time"]
    end = time[-1]
    if end < STOP * 0.999:
        raise bench.BenchError(f"transient ended at {end}")

    # sequencer result
    done = level(data, "done_a", TEST_END, corner.vdd)
    error = level(data, "error_a", TEST_END, corner.vdd)
    onset = sum(int(level(data, f"o{bit}_a", TEST_END, corner.vdd)) << bit for bit in range(7))
    latched = sum(int(level(data, f"lq{bit}", QUIET[0], corner.vdd)) << bit for bit in range(6))
    if not done:
        raise bench.BenchError("the sequencer never finished its search")

    # back-off check: no oscillation before the tone, and the ring decays after it
    diff = data["xdut.tp"] - data["xdut.tn"]
    common = (data["xdut.tp"] + data["xdut.tn"]) / 2
    quiet = max(strongest(time, diff, QUIET), strongest(time, common, QUIET),
                strongest(time, diff, SETTLED), strongest(time, common, SETTLED))
    decay = measure.envelope_decay_db(time, diff, bench.F_PASS, RING[:2], RING[2:])
    if quiet > QUIET_LIMIT:
        decay = -20 * np.log10(quiet / QUIET_LIMIT) - 0.1

    # tones at the output
    out = data["outp"] - data["outn"]
    passband = measure.tone_amplitude(time, out, bench.F_PASS, TONE_PASS[1] - 100e-9, TONE_PASS[1] - 2 * RAMP)
    stopband = measure.tone_amplitude(time, out, bench.F_STOP, TONE_STOP[1] - 100e-9, TONE_STOP[1] - 2 * RAMP)

    bench.figure("searched_code", onset)
    bench.figure("latched_code", latched)
    bench.figure("error", int(error))
    bench.figure("search_error_lsb", abs(onset - codes.onset))
    bench.figure("quiet_mv", quiet * 1e3)
    bench.figure("backoff_decay_db", decay)
    bench.figure("rejection_db", 20 * np.log10(passband / stopband))
    bench.figure("transient_cpu_min", cpu / 60)


bench.main(run)
