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

Every figure in the first three tables comes from one CI run, `make test` on a
clean clone of commit dcadef9 with an empty HOME (`signoff run` on
`signoff/ikat_qtank.toml` and `signoff/qtank_core.toml`, verdicts SIGNOFF PASS
and SIGNOFF PASS). The datasheet (`doc/datasheet.rst`) carries the same
figures with the typical value beside each worst one.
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
| Peak offset from 1950 MHz | at most 10 MHz | 3.62 MHz | ss_cold | extracted core |
| Rejection at 2110 MHz | at least 8 dB | 10.24 dB | ss_cold | extracted core |
| Gain at 1950 MHz, input pins to 100 ohm | at least 3 dB | 13.26 dB | ss | extracted core |
| Noise figure at 1950 MHz (source at 290 K) | at most 15 dB | 11.24 dB | ss | extracted core |
| Output 1 dB compression | at least -6 dBm | -5.38 dBm | ff | extracted core |
| VDD to output at 100 MHz, 8 mismatch samples a corner | at least 30 dB | 85.1 dB | ff, sample 5 | extracted core |
| Searched onset against small-signal onset | at most 1 LSB | 1 LSB | ss_cold | extracted core |
| The same with 6 mismatch samples | at most 1 LSB | 1 LSB | tt | extracted core |
| The same with 5 mismatch samples at ss_cold (own row) | at most 1 LSB | 1 LSB | ss_cold | extracted core |
| Ring-down at the back-off code | at least 0 dB | 21.4 dB | ss | extracted core |
| Supply current, test mode off | at most 20 mA | 19.01 mA | tt only | extracted core |
| Whole circuit with sequencer, rejection | at least 8 dB | 11.57 dB at tt, 11.23 dB worst | ff | extracted core |
| Common-mode conductance at code 63 | at least 0 mS | 14.5 mS | ss_cold | extracted core |
| Drawn core: peak offset, DRC, LVS (`signoff/qtank_core.toml`) | at most 10 MHz, 0, match | met, 0, match | every corner | extracted core |
| Model gain at 1950 MHz against transistors | at most 1 dB | 0.023 dB | tt | model against extracted core |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL |
| Sequencer flow: violations, setup and hold slack slow, fast | 0, 0 ns | 0; 9.26, 1.03; 13.84, 0.20 ns | ss 1.60 V 100 C, ff 1.95 V -40 C | routed |
| Stretch: rejection at 2110 MHz | at least 12 dB | 10.24 dB, missed | ss_cold | extracted core |
| Stretch: noise figure | at most 10 dB | 11.24 dB, missed (9.44 dB at tt) | ss | extracted core |

The configuration's own rows hold margins that the specification does not
name. The same run judges them, and they gate it as the binding rows do.

| Own row | Limit | Result | Where | View |
|---|---|---|---|---|
| Code searched at one end of -40 to 85 C, run at the other: rejection | at least 8 dB | 10.24 dB | ss, searched hot | extracted core |
| The same: gain | at least 3 dB | 11.54 dB | ff, searched cold | extracted core |
| The same: loaded Q | 18 to 30 | 20.02 to 24.86 | ss, ff | extracted core |
| Cell's peak conductance over the tank loss | at least 1.15 | 1.31 | ss | extracted core |
| The same at ff | at least 1.3 | 1.63 | ff | extracted core |
| DAC reference after a power-up ramp, against its operating point | at most 1 % | 0.0065 % | ss_cold | schematic |
| Onset of the cell with coil, DAC and bias, inside the window | 12 to 56 | 22 to 33 | ff, ss | extracted core |
| Net conductance steps that do not fall | 0 | 0 | every corner | extracted core |
| The same, 8 mismatch samples | 0 | 0 | ss_cold | extracted core |
| DAC DNL from its output current | at most 0.5 LSB | 0.025 LSB | ss_cold | extracted core |
| Model P1dB against transistors | at most 1 dB | 0.59 dB | tt | model against extracted core |

The same run gave these working figures.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Onset code, small-signal | 28 | 33 | 33 | 22 |
| Onset code, searched by the sequencer | 28 | 33 | 34 | 22 |
| Back-off code | 14 | 17 | 17 | 11 |
| Tuning code | 12 | 4 | 4 | 22 |
| Loaded Q over the three back-off codes | 22.3 to 24.7 | 22.6 to 24.6 | 20.0 to 21.6 | 21.3 to 24.3 |
| Gain at 1950 MHz, worst back-off code (dB) | 14.38 | 13.26 | 14.48 | 16.04 |
| Output 1 dB compression, worst back-off code (dBm) | -4.82 | -4.31 | -5.09 | -5.38 |
| Noise figure (dB) | 9.44 | 11.24 | 7.50 | 6.81 |
| Peak cell conductance over the tank loss (core bench) | 1.43 | 1.31 | 1.42 | 1.63 |
| DAC reference (uA), DAC LSB (uA) | 22.8, 5.82 | 22.6, 5.79 | 14.7, 3.60 | 22.5, 5.68 |
| Onset over mismatch samples (system bench) | 27 to 31 | | 32 to 39 | |

`signoff/pending` holds one item, the CPU budget of a system run (5 minutes
planned, 4.06 to 5.21 CPU minutes in this CI run with up to eight runs at a
time, 5.21 at ss, and 3.67 to 4.85 and 4.73 to 5.64 in two later ones); `make test` prints it. All three planted faults were caught
in the same run: the sequencer that keeps its bit (sequencer bench), the gm
stage's coupling MIMs at a hundredth (gain), and the DAC's bit-4 source drawn
at the size of bit 5 (`core_monotonic`). The drawn core (`doc/core_layout.png`,
55 894 um2) passes DRC in the kit's KLayout deck and in Magic, matches its
schematic in LVS, and the layout fault (one bank unit left out of the array)
fails LVS as it should.

The DAC's reference now follows the temperature law of the cell's onset
current. qtank_bias takes a PTAT current from a self-biased loop with its
start-up and subtracts a fixed share of the 50 uA bench reference, which
steepens the law to that of the onset (about T to the power 1.2). The sink
cascode gate of the cell sits at three quarters of VDD and the coil leads are
drawn 20 um wide, which raise the cell's peak conductance at 85 C above 1.15
times the tank loss with 10 % more coil loss, and the back-off is half the
onset code (b = 16). The attempts are in the design failures note, sections 21
and 22. The resistor of the PTAT loop and the reference's mismatch move every
onset code with them: the onsets lie at codes 22 to 33 at the corners, and
the mismatch samples of the search spread them over 27 to 31 at tt and 32 to
39 at ss_cold. Output compression stays at least -6 dBm at every corner and
crossing, but the aim of -5 dBm is missed at ff (-5.38 dBm) and ss_cold
(-5.09 dBm), where the back-off at half the onset code costs up to 0.3 dB
against the 17/32 of before.

`signoff run --release` on commit dcadef9 (outside CI, both configurations
side by side in the CI run's clone, 17.1 minutes with `-j 6` for
`signoff/ikat_qtank.toml` and 1.0 minute with `-j 2` for
`signoff/qtank_core.toml`) ended SIGNOFF PASS on both. The one open item in
`signoff/pending`, the CPU budget of a system run, is a budget of the project's
own and not a row of the sign-off.

The CI run of commit dcadef9 took 14.8 minutes (888 s) of wall time on
8 cores from the start of `.ci/run` to its end, alone on the machine, within
the 30 minutes aimed at. It runs 15 system transients (the four corners, six
mismatch samples at tt and five at ss_cold), which the sign-off starts in the
order of its rows, and the drawn core's configuration runs beside the whole
resonator's. One system transient at tt took 4.70 CPU minutes on one thread in
that run, and the one at ss 5.21 against 5 minutes planned. The CI run of
commit ee0d65c, which changes no circuit and only moves two measurements of
the start-up and drift benches into the measurement package, ended SIGNOFF
PASS on both configurations in 13.5 minutes (809 s) with the same figures
(the start-up row differs in its sixth digit), and its system transients took
3.67 to 4.85 CPU minutes (4.40 at tt). The CI run of commit 1dd7835, a clean
clone with the shared documents beside it, ended SIGNOFF PASS on both
configurations in 16.1 minutes (963 s) with the same row figures, and its
system transients took 4.73 to 5.64 CPU minutes (5.47 at ss). The budget is
therefore met in one run of three, and `signoff/pending` keeps it open with
its three attempts (design failures note, section 14).

A code searched at one end of the temperature range and run at the other is
judged by the drift bench at tt, ss and ff, each with its process and supply.
Before the reference was changed (commit f1f6180) the onset code moved from 22
to 36 at tt, 23 to 36 at ss and 22 to 37 at ff between -40 and 85 C, and the
codes searched at one end gave a loaded Q of 12.1 to 15.3 and at most 7.90 dB
of rejection at the other. The CI run gives the following.

| Figure | tt (1.80 V) | ss (1.71 V) | ff (1.89 V) |
|---|---|---|---|
| Onset code at -40 C and 85 C, before the change | 22, 36 | 23, 36 | 22, 37 |
| Onset code at -40 C and 85 C, now | 28, 28 | 33, 33 | 22, 23 |
| Searched at -40 C, run at 85 C: loaded Q | 22.2 to 24.5 | 22.6 to 24.6 | 20.3 to 22.8 |
| Searched at -40 C, run at 85 C: gain, rejection (dB) | 13.11, 11.48 | 13.26, 11.41 | 11.54, 10.82 |
| Searched at 85 C, run at -40 C: loaded Q | 21.0 to 23.1 | 20.0 to 21.6 | 21.8 to 24.9 |
| Searched at 85 C, run at -40 C: gain, rejection (dB) | 15.37, 10.88 | 14.48, 10.24 | 16.14, 10.64 |

The whole circuit with its sequencer was run the same way (`make sequence`,
commit 9b90c3f, ss at 1.71 V):

| Searched at | Latched code | Operated at | Net conductance at f0 | Loaded Q | Gain, rejection |
|---|---|---|---|---|---|
| 85 C (onset 33, searched 33) | 17 | -40 C (onset 33) | +1.26 mS | 21.6 | 15.14 dB, 10.82 dB |
| -40 C (onset 33, searched 34) | 17 | 85 C (onset 33) | +1.11 mS | 24.6 | 14.00 dB, 12.07 dB |

Before the change the same sequence gave a loaded Q of 54.7 one way and 14.2 the
other, with 18.9 and 7.9 dB of rejection (commit 9335bf5). A latched code now holds over the whole
temperature range with the specification's coil, and the search still runs at
every power-up. A coil whose loss follows the top metal's temperature
coefficient moves the onset again, and a latched code then holds for a step of
15 K about 27 C (datasheet section 5).

Three crossing corners, and the hot ones again with the coil's series loss
10 % higher (coil_loss = 1.10, coil Q 7.27), were run outside CI with
`make crossings` (`signoff sim` of `benches/crossings.toml`) at commit
dcadef9.

| Figure | ff, 1.71 V, 85 C, low passives | ff, 1.89 V, -40 C, high passives | ss, 1.71 V, 85 C, low passives |
|---|---|---|---|
| Small-signal onset (core bench) | 25 | 36 | 23 |
| Onset over 8 mismatch samples (supply bench) | 24 to 28 | 33 to 42 | 21 to 25 |
| Peak cell conductance over the tank loss | 1.31 | 1.38 | 1.28 |
| Tuning code | 21 | 4 | 22 |
| Gain, rejection (dB), worst back-off code | 11.46, 10.87 | 15.94, 10.27 | 13.14, 11.71 |
| Loaded Q over the three back-off codes | 21.0 to 23.6 | 20.6 to 22.2 | 23.0 to 26.3 |
| Peak offset (MHz) | 0.93 | 6.40 | 3.45 |
| Output 1 dB compression (dBm) | -4.60 | -4.98 | -4.40 |
| Noise figure (dB) | 11.98 | 6.49 | 11.73 |
| Supply rejection, worst of 8 samples (dB) | 87.6 | 85.1 | 83.9 |
| Common-mode conductance at code 63 (mS) | 30.4 | 17.5 | 25.3 |
| Supply current (mA) | 19.99 | 18.00 | 19.97 |
| DAC reference from power-up (uA) | 33.2 | 12.8 | 38.1 |
| System: searched onset, rejection, ring-down | 26, 12.00 dB, 22.4 dB | 36, 10.84 dB, 25.7 dB | 23, 12.82 dB, 20.0 dB |

| Figure, coil loss 10 % higher | ss, 1.71 V, 85 C | ss, 1.71 V, 85 C, low passives | ff, 1.71 V, 85 C, low passives |
|---|---|---|---|
| Small-signal onset (core bench) | 39 | 27 | 30 |
| Peak cell conductance over the tank loss | 1.20 | 1.18 | 1.21 |
| System: searched onset, latched code | 40, 20 | 28, 14 | 31, 16 |
| Gain, rejection (dB), worst back-off code | 12.91, 11.07 | 12.79, 11.32 | 11.89, 11.14 |
| Loaded Q over the three back-off codes | 21.6 to 23.3 | 22.0 to 24.6 | 22.1 to 24.4 |
| Peak offset (MHz) | 0.37 | 2.35 | 2.45 |
| System: rejection, ring-down | 11.94 dB, 22.6 dB | 12.34 dB, 21.4 dB | 12.25 dB, 21.7 dB |

Every onset at the corners and crossings lies between codes 22 and 39, and
with mismatch between 21 and 42, so onset-1 and onset+1 stay at least four
codes inside the sequencer's window of codes 12 to 56, with the lossier coil
too. Every search at the lossy crossings is within 1 LSB. Every row judged at
the crossings is met there, except core_peak_ratio, which is judged at ff
alone and reads 1.28 at ss with low passives (at least 1.15 there by the row
core_peak_margin). The supply current row is judged at tt; at 85 C with low
passives the larger DAC reference brings the current to 19.99 mA. The tuning
codes stay between 4 and 22 of 31. Every onset stays inside the window down to
a coil Q of 6.45 at 85 C (`make coilmargin`, datasheet section 5).

The Verilog-A model (`model/qtank.va`, datasheet section 7) takes its
parameters from block simulations at each corner in the `model` bench, gm
stage, cell and buffer each with a third-order term. In the CI run it agrees
with the transistors at 1950 MHz within 0.023 dB at tt, 0.012 dB at ss,
0.007 dB at ss_cold and 0.021 dB at ff, and its output 1 dB compression point
reads 0.59, 0.50, 0.33 and 0.34 dB above the transistors' at the nominal
back-off code (-4.07 against -4.66, -3.81 against -4.31, -4.76 against -5.09
and -4.72 against -5.06 dBm). `make model` carried it over all 32 tuning codes
and 64 DAC codes at every corner and compared up to six code pairs a corner
that no bench visits with transistor AC runs (`benches/model_sweep.py`, commit
dcadef9, run with `make plots`).

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Code pairs compared | 6 | 6 | 6 | 5 |
| Largest peak frequency error (MHz) | 6.9 | 5.5 | 5.3 | 5.1 |
| Largest peak gain error (dB) | 0.30 | 0.22 | 0.16 | 0.57 |
| Largest loaded Q error | 5.1 % | 2.2 % | 2.1 % | 4.5 % |
| Onset at the chosen tuning code, model and transistors | 28, 28 | 33, 33 | 33, 33 | 22, 22 |
| Model onset over the 32 tuning codes | 20 to 45 | 28 to none | 30 to none | 14 to 25 |
| Model f0 over the tuning codes at the back-off code (MHz) | 1773 to 2087 | 1686 to 2000 | 1687 to 2004 | 1874 to 2189 |

The largest errors lie at tuning codes far from the chosen one, where the
bank's capacitance and loss depart from one weight a bit. "None" means that no
DAC code reaches onset at tuning codes 21 and up at ss and 28 and up at
ss_cold, where the model's centre frequency lies at 1770 MHz or below, so the
sequencer would set ERROR there. At ff one of the six pairs falls on the chosen
tuning code and is left out.

The curves below come from `make plots` (`doc/plots.py`, generated files) at
commit dcadef9, which runs the response, core and compression benches at every
corner on the extracted core and the model sweep. The layout picture comes from
`make layout` (`layout/plot_core.py`).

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
| QCODE5 to QCODE0 | input | Q-enhancement DAC code, about 145 uA of cell current per side a step at tt, rising with temperature as the onset current does |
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
onset - floor(onset * 16 / 32). ERROR latches code 0 for a trip at code 0, no
trip, an onset outside codes 12 to 56 or a zero back-off step. The DAC's
reference follows the onset current over temperature, so a latched code holds
from -40 to 85 C with the specification's coil. The search still runs at every
power-up.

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
