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
clean clone of commit 2a0f603 (`signoff run` on `signoff/ikat_qtank.toml` and
`signoff/qtank_core.toml`, verdicts SIGNOFF OPEN and SIGNOFF PASS). The
datasheet (`doc/datasheet.rst`) carries the same figures with the typical
value beside each worst one.
The core (negative-resistance cell and tuning bank) is drawn, and every
whole-resonator bench simulates its extraction: signoff's C-only extraction
with its parallel fingers merged (`layout/merge_fingers.py`), plus the part of
the followers' p-well junction that the extraction leaves out. The other blocks
are simulated from their schematics with estimated routing in the top level,
and only the model row comes from the model. Each figure is the worst over the corners
tt (1.80 V, 27 C), ss (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff (1.89 V,
-40 C), at the worst of the three back-off codes that onset-1, onset and
onset+1 give, unless the row names fewer corners.

| Row | Limit | Result | Where | View |
|---|---|---|---|---|
| Peak offset from 1950 MHz | at most 10 MHz | 3.26 MHz | ff | extracted core |
| Rejection at 2110 MHz | at least 8 dB | 10.12 dB | tt | extracted core |
| Gain at 1950 MHz, input pins to 100 ohm | at least 3 dB | 7.21 dB | ss | extracted core |
| Noise figure at 1950 MHz (source at 290 K) | at most 15 dB | 13.80 dB | ss | extracted core |
| Output 1 dB compression | at least -6 dBm | -7.99 dBm, **missed** (-6.90 to -7.99 over the corners) | ss_cold | extracted core |
| VDD to output at 100 MHz, 8 mismatch samples a corner | at least 30 dB | 83.6 dB | ss, sample 3 | extracted core |
| Searched onset against small-signal onset | at most 1 LSB | 1 LSB | ss, ss_cold | extracted core |
| The same with 6 mismatch samples | at most 1 LSB | 1 LSB | tt | extracted core |
| Ring-down at the back-off code | at least 0 dB | 24.4 dB | ss | extracted core |
| Supply current, test mode off | at most 20 mA | 15.14 mA | tt only | extracted core |
| Whole circuit with sequencer, rejection | at least 8 dB | 10.45 dB at tt, 10.44 dB worst | ff | extracted core |
| Common-mode conductance at code 63 | at least 0 mS | 10.47 mS | ss_cold | extracted core |
| Drawn core: peak offset, DRC, LVS (`signoff/qtank_core.toml`) | at most 10 MHz, 0, match | met, 0, match | every corner | extracted core |
| Model gain at 1950 MHz against transistors | at most 1 dB | 0.26 dB | ss_cold | model against extracted core |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL |
| Sequencer flow: violations, setup and hold slack slow, fast | 0, 0 ns | 0; 8.12, 1.04; 13.42, 0.21 ns | ss 1.60 V 100 C, ff 1.95 V -40 C | routed |
| Stretch: rejection at 2110 MHz | at least 12 dB | 10.12 dB, missed | tt | extracted core |
| Stretch: noise figure | at most 10 dB | 13.80 dB, missed | ss | extracted core |

The same run gave these working figures.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Onset code, small-signal | 34 | 40 | 31 | 27 |
| Onset code, searched by the sequencer | 34 | 41 | 32 | 27 |
| Back-off code | 16 | 19 | 15 | 13 |
| Tuning code | 15 | 6 | 6 | 26 |
| Loaded Q over the three back-off codes | 19.1 to 20.7 | 20.1 to 21.5 | 20.4 | 19.1 to 21.1 |
| Gain at 1950 MHz, worst back-off code (dB) | 8.71 | 7.21 | 9.22 | 10.93 |
| Output 1 dB compression, worst back-off code (dBm) | -7.30 | -6.90 | -7.99 | -7.97 |
| Noise figure (dB) | 11.33 | 13.80 | 10.34 | 8.60 |
| Peak cell conductance over the tank loss (core bench) | 1.29 | 1.18 | 1.22 | 1.42 |

The open rows and budgets are listed in `signoff/pending`, which `make test`
prints. The compression row is missed by 0.9 to 2.0 dB at every corner, and
its three attempts and their analysis are recorded in `doc/failures.rst`,
section 9; its best figure is -6.90 dBm at ss and its worst -7.99 dBm at
ss_cold. All three planted faults were caught in the same run: the sequencer
that keeps its bit (sequencer bench), the gm stage's coupling MIMs at a
hundredth (gain), and the DAC's bit-4 source drawn at the size of bit 5
(`core_monotonic`, a step that does not fall at three of the four corners). The drawn core
(`doc/core_layout.png`, 48 241 um2) passes DRC in the kit's KLayout deck and in
Magic, matches its schematic in LVS, and the layout fault (one bank unit left
out of the array) fails LVS as it should.

The large-signal bench splits the compression into its causes at the back-off
code. The first cut was run with the same bench at commit 5c69ef2 (schematic
core), and the present design with `signoff sim` at commit d54a06c (extracted
core). The tank swing is peak differential at a 12.2 % rise of the net tank
conductance, and the estimate refers it to the output through the buffer's
loss. The compression bench reads 0.9 to 2.0 dB lower than this estimate,
because it also takes the gm stage and the buffer at large signal and the worst
of the three back-off codes.

| Corner | Tank swing at 1 dB, first cut / now | Buffer loss (dB) | Gate-source fraction | gm/I (1/V) | c | Estimate (dBm) |
|---|---|---|---|---|---|---|
| tt | 234 / 336 mV | 4.55 / 3.21 | 0.50 / 0.32 | 14.0 / 16.4 | 0.079 / 0.085 | -10.3 / -5.8 |
| ss | 242 / 377 mV | 5.15 / 3.35 | 0.50 / 0.32 | 12.8 / 13.9 | 0.082 / 0.089 | -10.6 / -5.1 |
| ss_cold | 190 / 278 mV | 4.47 / 2.83 | 0.51 / 0.32 | 17.3 / 18.5 | 0.086 / 0.094 | -11.9 / -7.1 |
| ff | 156 / 283 mV | 3.56 / 2.88 | 0.50 / 0.32 | 21.2 / 20.1 | 0.086 / 0.082 | -12.7 / -6.9 |

`signoff run --release` on commit 2a0f603 (outside CI, 36.5 minutes for both
configurations beside the plot runs) ended SIGNOFF FAIL on
`signoff/ikat_qtank.toml`, because a release takes no open row and the
compression row is open, and SIGNOFF PASS on `signoff/qtank_core.toml`.

The CI run of commit 2a0f603 took 28.5 minutes (1712 s) of wall time on
8 cores from the start of `.ci/run` to its end, alone on the machine, within
the 30 minutes aimed at. The CI run of commit 1bf11a3, which changed the model
sweep's ring test and the documents, took 25.0 minutes (1499 s) alone, and
that of commit d3a492f, which takes the datasheet's verdicts from signoff's
report, 23.5 minutes (1409 s); both gave the same verdicts and figures. One system transient at tt (whole circuit with the
sequencer in d_cosim, 5.66 us, drawn core) took 7.7 CPU minutes on one thread
(`signoff sim` with the design of that commit, beside two other single-thread
runs), against 5 minutes planned; `signoff/pending` keeps that budget open
with its three attempts (`doc/failures.rst`, section 14). Before the listen
was cut from 48 to 24 cycles, the system run took 17.8 CPU minutes and CI
51.7 minutes (commit bc298b7, alone) and 53.9 minutes (commit d54a06c).

Three crossing corners were run outside CI (`make crossings`, `make sequence`,
`benches/crossings.toml`) on commit d54a06c with the drawn core, except the
response and core rows, which come from commit aacfef7 before the buffer's gate
resistors were added (their onsets then read 2 codes lower at 85 C), and
except the system rows at the two 85 C crossings, which were run with the
24-cycle listen of commit 2a0f603 (`signoff sim` of `system`): ff at 1.71 V
and 85 C with low passives, ff at 1.89 V and -40 C with high passives, and ss
at 1.71 V and 85 C with low passives.

| Figure | ff, 1.71 V, 85 C | ff, high passives | ss, low passives |
|---|---|---|---|
| Small-signal onset (stability bench) | 44 | 24 | 52 |
| Onset over 8 mismatch samples (supply bench) | 42 to 45 | 23 to 26 | 50 to 54 |
| Tuning code | 26 | 6 | 26 |
| Gain, rejection (dB), response bench | 6.66, 10.10 | 10.45, 9.28 | 7.43, 10.94 |
| Peak offset (MHz) | 5.09 | 4.82 | 2.61 |
| Output 1 dB compression (dBm) | -7.23, missed | -7.58, missed | -6.87, missed |
| Supply rejection, worst of 8 samples (dB) | 85.6 | 83.8 | 81.0 |
| Common-mode conductance at code 63 (mS) | 26.1 | 14.4 | 19.4 |
| System: searched onset, rejection, ring-down | 45, 11.24 dB, 24.7 dB | 24, 10.33 dB, 27.4 dB | 53, 11.86 dB, 22.8 dB |

At ss with low passives the onset lies at code 52 and the search reads 53,
three codes below the top of the sequencer window, and one mismatch sample of
the supply bench reaches 54. Every row judged at the crossings is met there
except compression, which is listed with its own row. The tuning codes stay
between 6 and 26 of 31 everywhere.

The search was also run at one end of the temperature range and the latched
code operated at the other (`make sequence`, commit d54a06c, ss at 1.71 V):

| Searched at | Latched code | Operated at | Net conductance at f0 | Loaded Q | Gain, rejection |
|---|---|---|---|---|---|
| 85 C (onset 41 searched) | 20 | -40 C (onset 31) | +0.79 mS, no oscillation | 35.0 | 13.8 dB, 15.1 dB |
| -40 C (onset 32 searched) | 15 | 85 C (onset 40) | +1.76 mS | 15.5 | 5.0 dB, 8.5 dB |

Neither order oscillates, but the loaded Q leaves the 18 to 30 window both
ways, so the search must run at every power-up and after a temperature change.

The Verilog-A model (`model/qtank.va`, datasheet section 5) takes its
parameters from block simulations at each corner in the `model` bench and
agrees with the transistors at 1950 MHz within 0.006 dB at tt, 0.000 dB at ss,
0.26 dB at ss_cold and 0.03 dB at ff (CI run of commit 2a0f603). `make model`
carried it over all 32 tuning codes and 64 DAC codes at every corner and
compared six code pairs a corner that no bench visits with transistor AC runs
(`benches/model_sweep.py`, the design of commit 2a0f603 with the ring test of
the following commit).

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Largest peak frequency error over the six pairs (MHz) | 7.1 | 7.5 | 8.1 | 9.2 |
| Largest peak gain error (dB) | 0.20 | 0.20 | 0.56 | 0.75 |
| Largest loaded Q error | 5.3 % | 2.8 % | 4.2 % | 7.1 % |
| Onset at the chosen tuning code, model and transistors | 34, 34 | 40, 40 | 31, 31 | 27, 27 |
| Model onset over the 32 tuning codes | 23 to 54 | 32 to none | 25 to none | 16 to 30 |
| Model f0 over the tuning codes at the back-off code (MHz) | 1796 to 2127 | 1700 to 2027 | 1701 to 2030 | 1906 to 2241 |

The largest errors lie at tuning codes far from the chosen one, where the
bank's capacitance and loss depart from one weight a bit by up to 12 fF. "None"
means that no DAC code reaches onset at the low end of the tuning range (codes
16 and up at ss, 20 and up at ss_cold, where the model's centre frequency lies
below 1840 MHz), so the sequencer would set ERROR there.

The gm stage, the cell and the buffer of the model each compress with a
third-order term fitted from block transients at 1950 MHz. The `model` bench
sweeps the input power through the model and the transistors at the nominal
back-off code and prints both output 1 dB compression points (`signoff sim
signoff/ikat_qtank.toml model --corner tt,ss,ss_cold,ff -j 2` at commit
6c6de5a, model against extracted core, not a CI run).

| Output 1 dB compression at the nominal back-off code (dBm) | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Model | -6.62 | -6.61 | -7.76 | -7.06 |
| Extracted core | -7.10 | -6.90 | -7.99 | -7.66 |
| Error (dB), at most 1 | 0.48 | 0.29 | 0.23 | 0.60 |

The curves below come from `make plots` (`doc/plots.py`, generated files) with
the design of commit 2a0f603, which runs the response, core and compression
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
NumPy and pytest, and `signoff`, the project's sign-off command. `signoff` decides: its last line is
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
| `layout/` | Magic Tcl script of the drawn core, the finger merge of its extraction, the layout picture |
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
