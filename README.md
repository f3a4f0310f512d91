<!-- ======================================================================
     README.md           ikat-qtank datasheet and set-up
     ====================================================================== -->

# ikat-qtank

ikat-qtank is a Q-enhanced LC bandpass resonator at 1950 MHz on SKY130, for the
transmit path of a UMTS-class transceiver between the quadrature up-converter
and the PA driver. A cascoded differential pair drives a tank made of a 3 nH
centre-tapped coil outside the core, a fixed MIM and a 5-bit switched-MIM bank.
A differential source follower with capacitive feedback, the CMOS form of the
differential common-collector negative resistance, cancels most of the tank
loss, with its current set by a 6-bit DAC. A source-follower buffer drives
100 ohm differential. In test mode an on-chip sequencer kicks the tank, a peak
detector and a StrongARM comparator flag oscillation, and a
successive-approximation search finds the onset code, from which a fixed
back-off sets normal operation.

```
            +------------- VDD (centre tap) -------------+
            |                                            |
 INP ---+---+---[qtank_gm]===TP/TN===[qtank_buffer]=== OUTP/OUTN (100 ohm)
 INN ---+          |          ||  \
     100 ohm src   |   [qtank_coil] [qtank_core: negres + tuning bank] <-- TUNE[4:0]
                   |          ||          ^ QBIAS
 IREF --[qtank_bias]-----------------[qtank_dac] <-- QCODE[5:0]
                              ||
                        [qtank_peak] -> [qtank_strongarm] -> FLAG
                          ^ KICK, HOLD_RST, TEST     ^ CMP_CLK
                                  |                  |
                              [qtank_seq] (SystemVerilog, d_cosim in benches)
```

## 1. Results

Every figure in the first two tables comes from one CI run, `make test` on a
clean clone of commit 2d07725 (`signoff run` on `signoff/ikat_qtank.toml` and
`signoff/qtank_core.toml`, verdicts SIGNOFF PASS and SIGNOFF PASS). The
datasheet (`doc/datasheet.rst`) carries the same figures with the typical
value beside each worst one.
The core (negative-resistance cell and tuning bank) is drawn, and every
whole-resonator bench simulates its extraction: signoff's C-only extraction
with its parallel fingers merged (`layout/merge_fingers.py`) and, in the same
netlist, the part of the followers' p-well junction that the extraction leaves
out (`layout/well_junction.py`, from the wells in the GDS and the kit's
junction). The drawn core's configuration simulates that netlist too. The other blocks
are simulated from their schematics with estimated routing in the top level,
and only the model rows come from the model. Each figure is the worst over the
corners tt (1.80 V, 27 C), ss (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff
(1.89 V, -40 C), at the worst of the three back-off codes that onset-1, onset
and onset+1 give, unless the row names fewer corners.

| Row | Limit | Result | Where | View |
|---|---|---|---|---|
| Peak offset from 1950 MHz | at most 10 MHz | 5.18 MHz | ss_cold | extracted core |
| Rejection at 2110 MHz | at least 8 dB | 9.64 dB | ff | extracted core |
| Gain at 1950 MHz, input pins to 100 ohm | at least 3 dB | 13.05 dB | ss | extracted core |
| Noise figure at 1950 MHz (source at 290 K) | at most 15 dB | 11.45 dB | ss | extracted core |
| Output 1 dB compression | at least -6 dBm | -5.09 dBm | ss_cold | extracted core |
| VDD to output at 100 MHz, 8 mismatch samples a corner | at least 30 dB | 84.7 dB | ff, sample 5 | extracted core |
| Searched onset against small-signal onset | at most 1 LSB | 1 LSB | ss | extracted core |
| The same with 6 mismatch samples | at most 1 LSB | 1 LSB | tt | extracted core |
| The same with 5 mismatch samples at ss_cold (own row) | at most 1 LSB | 1 LSB | ss_cold | extracted core |
| Ring-down at the back-off code | at least 0 dB | 22.1 dB | ss | extracted core |
| Supply current, test mode off | at most 20 mA | 19.29 mA | tt only | extracted core |
| Whole circuit with sequencer, rejection | at least 8 dB | 10.93 dB at tt, 10.57 dB worst | ss_cold | extracted core |
| Common-mode conductance at code 63 | at least 0 mS | 18.3 mS | ss_cold | extracted core |
| DAC DNL from its output current (own row) | at most 0.5 LSB | 0.020 LSB | ss_cold | extracted core |
| Net conductance steps that do not fall, 8 mismatch samples (own row) | 0 | 0 | ss_cold | extracted core |
| Drawn core: peak offset, DRC, LVS (`signoff/qtank_core.toml`) | at most 10 MHz, 0, match | met, 0, match | every corner | extracted core |
| Model gain at 1950 MHz against transistors | at most 1 dB | 0.047 dB | ss_cold | model against extracted core |
| Model P1dB against transistors (own row) | at most 1 dB | 0.45 dB | ss | model against extracted core |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL |
| Sequencer flow: violations, setup and hold slack slow, fast | 0, 0 ns | 0; 8.12, 1.04; 13.42, 0.21 ns | ss 1.60 V 100 C, ff 1.95 V -40 C | routed |
| Stretch: rejection at 2110 MHz | at least 12 dB | 9.64 dB, missed | ff | extracted core |
| Stretch: noise figure | at most 10 dB | 11.45 dB, missed (9.59 dB at tt) | ss | extracted core |

The same run gave these working figures.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Onset code, small-signal | 29 | 36 | 23 | 22 |
| Onset code, searched by the sequencer | 29 | 37 | 23 | 22 |
| Back-off code | 14 | 17 | 11 | 11 |
| Tuning code | 12 | 4 | 4 | 22 |
| Loaded Q over the three back-off codes | 20.4 to 22.4 | 22.0 to 23.8 | 19.7 to 22.2 | 18.2 to 20.5 |
| Gain at 1950 MHz, worst back-off code (dB) | 13.65 | 13.05 | 14.35 | 14.65 |
| Output 1 dB compression, worst back-off code (dBm) | -4.60 | -4.25 | -5.09 | -5.02 |
| Noise figure (dB) | 9.59 | 11.45 | 7.77 | 6.87 |
| Peak cell conductance over the tank loss (core bench) | 1.34 | 1.16 | 1.52 | 1.57 |
| DAC LSB (uA) | 6.46 | 6.42 | 6.19 | 6.49 |

`signoff/pending` holds one item, the CPU budget of a system run (5 minutes
planned, 7.5 to 8.6 CPU minutes in this CI run with up to eight runs at a time);
`make test` prints it. All three planted faults were caught in the same run:
the sequencer that keeps its bit (sequencer bench), the gm stage's coupling
MIMs at a hundredth (gain), and the DAC's bit-4 source drawn at the size of
bit 5 (`core_monotonic`). The drawn core (`doc/core_layout.png`, 55 894 um2)
passes DRC in the kit's KLayout deck and in Magic, matches its schematic in
LVS, and the layout fault (one bank unit left out of the array) fails LVS as
it should.

The output compression row, missed by 0.9 to 2.0 dB until commit ba8a834, is
met with 0.9 dB to spare at the worst corner. The buffer takes most of the supply room
(followers of 600 um a side at 5.5 mA a side, loss 2.37 dB at tt against
3.21), the cell's followers are 360 um at L = 0.3, and C1 of 10.8 pF against C3
of 1.6 pF puts 0.25 of the tank swing across each follower's gate and source
(0.32 before). The DAC's LSB rose to 6.7 uA so that the onset at 85 C with low
passives stays inside the window, and the gm stage's pair was widened to
135 um for the noise figure at 85 C. The attempts and their ranking are in
`doc/failures.rst`, section 16. The large-signal bench splits the 1 dB of
compression at the compression bench's 1 dB point (nominal back-off code)
between the cell, the gm stage and the buffer. The figures below come from
`signoff sim` of `largesignal`, before at commit 5e5e49f (the cell and buffer
of commit ba8a834) and after at commit 9c80f19, which has the sizes of the CI
run.

| Corner | Shares cell, gm stage, buffer (dB), before / after | Tank swing at 1 dB, before / after | Buffer loss (dB), before / after | Gate-source fraction, after | Output P1dB, large-signal (dBm), before / after |
|---|---|---|---|---|---|
| tt | 0.77, 0.12, 0.12 / 0.72, 0.19, 0.11 | 292 / 357 mV | 3.21 / 2.37 | 0.25 | -7.02 / -4.43 |
| ss | 0.68, 0.18, 0.15 / 0.65, 0.20, 0.15 | 306 / 372 mV | 3.35 / 2.46 | 0.25 | -6.79 / -4.20 |
| ss_cold | 0.82, 0.11, 0.08 / 0.78, 0.15, 0.09 | 250 / 321 mV | 2.83 / 2.02 | 0.25 | -7.98 / -5.00 |
| ff | 0.83, 0.09, 0.07 / 0.82, 0.13, 0.07 | 255 / 317 mV | 2.88 / 2.13 | 0.25 | -7.84 / -5.20 |

`signoff run --release` on commit 2d07725 (outside CI, both configurations
side by side in the CI run's clone, 27.0 minutes for `signoff/ikat_qtank.toml`
and 7.1 minutes for `signoff/qtank_core.toml`) ended SIGNOFF PASS on both. The
one open item in `signoff/pending`, the CPU budget of a system run, is a
budget of the project's own and not a row of the sign-off.

The CI run of commit 2d07725 took 24.8 minutes (1491 s) of wall time on
8 cores from the start of `.ci/run` to its end, alone on the machine, within
the 30 minutes aimed at. It runs 15 system transients (the four corners, six
mismatch samples at tt and five at ss_cold), which the sign-off starts in the
order of its rows, so the ss_cold samples come first among the own rows, and
the drawn core's configuration runs beside the whole resonator's. The CI run of
commit 5763904, the same design with three ss_cold samples, took 23.6 minutes,
and that of commit d82f5cf, with six ss_cold samples listed last, the drawn
core's configuration run after the whole resonator's and every back-off code
of the compression bench swept even where two are equal, took 35.4 minutes.
One system transient at tt took 8.1 CPU minutes on one thread in the CI run of
commit 2d07725, against 5 minutes planned; `signoff/pending` keeps that budget
open with its three attempts (`doc/failures.rst`, section 14).

Three crossing corners were run outside CI with `signoff sim` of
`benches/crossings.toml`: ff at 1.71 V and 85 C with low passives, ff at
1.89 V and -40 C with high passives, and ss at 1.71 V and 85 C with low
passives. The response, core, noise, stability, compression and supply
benches ran at commit 9c80f19 and the system bench at commit 9335bf5, which
changed only the system bench's sources and solver options. The current bench
was not run at the crossings, as its row is judged at tt.

| Figure | ff, 1.71 V, 85 C | ff, high passives | ss, low passives |
|---|---|---|---|
| Small-signal onset (core bench) | 40 | 21 | 45 |
| Onset over 8 mismatch samples (supply bench) | 40 to 41 | 20 to 21 | 44 to 47 |
| Peak cell conductance over the tank loss | 1.12 | 1.67 | 1.07 |
| Tuning code | 21 | 5 | 22 |
| Gain, rejection (dB), worst back-off code | 11.66, 10.87 | 15.21, 10.15 | 13.43, 11.83 |
| Loaded Q over the three back-off codes | 21.5 to 23.1 | 18.9 to 21.6 | 23.7 to 25.4 |
| Peak offset (MHz) | 3.15 | 3.75 | 0.73 |
| Output 1 dB compression (dBm) | -4.41 | -5.10 | -4.16 |
| Noise figure (dB) | 12.20 | 6.74 | 11.89 |
| Supply rejection, worst of 8 samples (dB) | 87.4 | 84.7 | 83.8 |
| Common-mode conductance at code 63 (mS) | 31.4 | 19.4 | 24.6 |
| System: searched onset, rejection, ring-down | 41, 11.84 dB, 22.8 dB | 21, 10.37 dB, 27.8 dB | 46, 12.60 dB, 20.7 dB |

Every onset at the corners and crossings lies between codes 21 and 45, with
mismatch between 20 and 47, so onset-1 and onset+1 stay at least 8 codes
inside the sequencer's window of codes 12 to 56. Every row judged at the
crossings is met there. The tuning codes stay between 4 and 22 of 31.

The search was also run at one end of the temperature range and the latched
code operated at the other (`make sequence`, commit 9335bf5, ss at 1.71 V):

| Searched at | Latched code | Operated at | Net conductance at f0 | Loaded Q | Gain, rejection |
|---|---|---|---|---|---|
| 85 C (onset 37 searched) | 18 | -40 C (onset 23) | +0.50 mS, no oscillation | 54.7 | 23.1 dB, 18.9 dB |
| -40 C (onset 23 searched) | 11 | 85 C (onset 36) | +1.91 mS | 14.2 | 9.3 dB, 7.9 dB |

Neither order oscillates, but the loaded Q leaves the 18 to 30 window both
ways and the rejection falls to 7.9 dB in the second, so the search must run at
every power-up and after a temperature change.

The Verilog-A model (`model/qtank.va`, datasheet section 6) takes its
parameters from block simulations at each corner in the `model` bench, gm
stage, cell and buffer each with a third-order term. In the CI run it agrees
with the transistors at 1950 MHz within 0.039 dB at tt, 0.021 dB at ss,
0.047 dB at ss_cold and 0.040 dB at ff, and its output 1 dB compression point
reads 0.39, 0.45, 0.31 and 0.29 dB above the transistors' at the nominal
back-off code (-3.98 against -4.37, -3.80 against -4.25, -4.66 against -4.97
and -4.73 against -5.02 dBm). `make model` carried it over all 32 tuning codes
and 64 DAC codes at every corner and compared up to six code pairs a corner
that no bench visits with transistor AC runs (`benches/model_sweep.py`, the
design of commit 9c80f19, run with `make plots`).

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Code pairs compared | 6 | 6 | 6 | 5 |
| Largest peak frequency error (MHz) | 7.4 | 6.3 | 5.2 | 6.8 |
| Largest peak gain error (dB) | 0.29 | 0.20 | 0.41 | 0.63 |
| Largest loaded Q error | 5.3 % | 2.3 % | 2.0 % | 4.4 % |
| Onset at the chosen tuning code, model and transistors | 29, 29 | 36, 36 | 23, 23 | 22, 22 |
| Model onset over the 32 tuning codes | 21 to 50 | 31 to none | 20 to 52 | 14 to 26 |
| Model f0 over the tuning codes at the back-off code (MHz) | 1774 to 2089 | 1686 to 2001 | 1688 to 2007 | 1877 to 2194 |

The largest errors lie at tuning codes far from the chosen one, where the
bank's capacitance and loss depart from one weight a bit. "None" means that no
DAC code reaches onset at tuning codes 14 and up at ss, where the model's
centre frequency lies at 1840 MHz or below, so the sequencer would set ERROR
there. At ff one of the six pairs falls on the chosen tuning code and is left
out.

The curves below come from `make plots` (`doc/plots.py`, generated files) with
the design of commit 9c80f19, which runs the response, core and compression
benches at every corner on the extracted core and the model sweep. The layout
picture comes from `make layout` (`layout/plot_core.py`).

![Response at the back-off code](doc/response.png)

![Net tank conductance against DAC code](doc/conductance.png)

![Compression at the worst corner](doc/compression.png)

![Model centre frequency against tuning code](doc/tuning.png)

![Drawn core](doc/core_layout.png)

## 2. Set-up

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its shared
library and XSPICE code models, xschem, Magic, Netgen, KLayout, Icarus
Verilog 13, Yosys, OpenVAF, the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with
NumPy and pytest (and matplotlib for `make plots`), and `signoff`, the
project's sign-off command. `signoff` decides: its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
check that failed is listed in `signoff/pending`.

    make typ      # whole resonator on transistors at 1.8 V and 27 C
    make test     # unit tests, sequencer bench, signoff on every configuration

`make corners` runs every bench at every corner, and `make tmsearch CORNER=ss`
runs the test-mode search at one corner and prints the onset code. `make layout`
draws the core with Magic, checks DRC and LVS, extracts it and renders
`doc/core_layout.png`. `make blocks` runs the block testbenches of the detector
and comparator. `make model` fits the Verilog-A model at every corner and
carries it over every tuning and DAC code, with spot checks against the
transistors. The datasheet is `doc/datasheet.rst`.

## 3. Ports

The top level `ikat_qtank` (`spice/ikat_qtank.spice`) has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, shared with digital logic |
| INP, INN | input | signal from a 100 ohm differential source, AC-coupled inside |
| OUTP, OUTN | output | into 100 ohm differential |
| IREF | input | 50 uA bench reference current into the bias mirror |
| TUNE4 to TUNE0 | input | switched-MIM bank code, about 27 fF differential a step extracted |
| QCODE5 to QCODE0 | input | Q-enhancement DAC code, about 160 uA of cell current per side a step at tt |
| TEST | input | test mode; the detector and comparator draw no current while it is low |
| KICK | input | a rising edge rings the tank with a single pulse of about 0.25 ns |
| HOLD_RST | input | resets the detector's hold capacitors |
| CMP_CLK | input | StrongARM clock; FLAG is valid within 2 ns of its rising edge |
| FLAG | output | 1 when the tank oscillates |

## 4. Test mode

With the input quiet, `qtank_seq` runs seven trials of 33 cycles of the 50 MHz
reference clock: code 0, then a successive-approximation step for each bit
from the MSB. Each trial quenches the tank at code 0, settles at the trial code,
kicks the tank, waits 24 cycles and clocks the comparator. The onset is one
above the highest quiet code, and the latched code is
onset - floor(onset * 17 / 32). ERROR latches code 0 for a trip at code 0, no
trip, an onset outside codes 12 to 56 or a zero back-off step. The onset moves
with temperature, so the search must run at every power-up and after a
temperature change.

## 5. Views

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic, netlisted into `build/xschem/` by the Makefile |
| `layout/` | Magic Tcl script of the drawn core, the finger merge and well junction of its extraction, the layout picture |
| `spice/` | coil model and top level `ikat_qtank`, with its estimated routing |
| `rtl/`, `verif/` | test sequencer, its Icarus testbenches and d_cosim build |
| `flow/` | the stock OpenROAD flow for the sequencer, sky130hd |
| `benches/` | whole-resonator benches, run by `signoff` as command benches |
| `model/` | Verilog-A model of the resonator, compiled with OpenVAF |
| `python/qtank/` | measurement and search code used by the benches, with tests in `tests/python/` |
| `signoff/` | the two configurations (whole resonator, drawn core), locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and the generators of the datasheet's tables and plots |

The benches are Python command benches rather than plain decks, because each
one searches its own tuning and back-off codes over 20 to 30 AC analyses on one
loaded circuit through ngspice's shared library. The system bench runs its
transient with the sequencer in d_cosim as a separate `ngspice -b` process,
because a d_cosim circuit allows one analysis per process.
