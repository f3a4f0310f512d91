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
            ^ COILTC[1:0]     ||
                        [qtank_peak] -> [qtank_strongarm] -> FLAG
                          ^ KICK, HOLD_RST, TEST     ^ CMP_CLK
                                  |                  |
                              [qtank_seq] (SystemVerilog, d_cosim in benches)
```

## 1. Results

Every figure in the first three tables comes from one CI run, `make test` on a
clean clone of commit d7cfa41 with an empty HOME (`signoff run` on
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
| Peak offset from 1950 MHz | at most 10 MHz | 4.13 MHz | tt | extracted core |
| Rejection at 2110 MHz | at least 8 dB | 10.46 dB | ff | extracted core |
| Gain at 1950 MHz, input pins to 100 ohm | at least 3 dB | 13.34 dB | ss | extracted core |
| Noise figure at 1950 MHz (source at 290 K) | at most 15 dB | 11.26 dB | ss | extracted core |
| Output 1 dB compression | at least -6 dBm | -5.17 dBm | ff | extracted core |
| VDD to output at 100 MHz, 8 mismatch samples a corner | at least 30 dB | 85.1 dB | ff, sample 5 | extracted core |
| Searched onset against small-signal onset | at most 1 LSB | 1 LSB | ss | extracted core |
| The same with 6 mismatch samples | at most 1 LSB | 1 LSB | tt | extracted core |
| The same with 5 mismatch samples at ss_cold (own row) | at most 1 LSB | 1 LSB | ss_cold | extracted core |
| Ring-down at the back-off code | at least 0 dB | 21.2 dB | ss | extracted core |
| Supply current, test mode off | at most 20 mA | 18.88 mA | tt only | extracted core |
| Whole circuit with sequencer, rejection | at least 8 dB | 11.67 dB at tt, 11.20 dB worst | ss_cold | extracted core |
| Common-mode conductance at code 63 | at least 0 mS | 14.5 mS | ss_cold | extracted core |
| Drawn core: peak offset, DRC, LVS (`signoff/qtank_core.toml`) | at most 10 MHz, 0, match | met, 0, match | every corner | extracted core |
| Model gain at 1950 MHz against transistors | at most 1 dB | 0.017 dB | ss | model against extracted core |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL |
| Sequencer flow: violations, setup and hold slack slow, fast | 0, 0 ns | 0; 9.26, 1.03; 13.84, 0.20 ns | ss 1.60 V 100 C, ff 1.95 V -40 C | routed |
| Stretch: rejection at 2110 MHz | at least 12 dB | 10.46 dB, missed | ff | extracted core |
| Stretch: noise figure | at most 10 dB | 11.26 dB, missed (9.34 dB at tt) | ss | extracted core |

The configuration's own rows hold margins that the specification does not
name. The same run judges them, and they gate it as the binding rows do.

| Own row | Limit | Result | Where | View |
|---|---|---|---|---|
| Code searched at one end of -40 to 85 C, run at the other: rejection, gain | at least 8 dB, 3 dB | 10.15 dB, 11.07 dB | ss, ff | extracted core |
| The same: loaded Q | 18 to 30 | 19.19 to 27.19 | ff, ss | extracted core |
| Code searched at one end of 1.71 to 1.89 V, run at the other: rejection, gain | at least 8 dB, 3 dB | 10.04 dB, 12.62 dB | ff, ss | extracted core |
| The same: loaded Q | 18 to 30 | 18.77 to 26.26 | ff, ss | extracted core |
| Temperature step with IREF's coefficient at -1.5e-3/K and +3.3e-3/K: rejection, gain | at least 8 dB, 3 dB | 9.61 dB, 10.40 dB | tt, ff | extracted core |
| The same: loaded Q | 18 to 30 | 19.11 to 27.44 | ff, ss | extracted core |
| Temperature step with the top-metal coil and COILTC = 2: rejection, gain | at least 8 dB, 3 dB | 10.41 dB, 11.26 dB | ff | extracted core |
| The same: loaded Q | 18 to 30 | 19.41 to 29.35 | ff | extracted core |
| Supply current with IREF at 52.5 uA | at most 20 mA | 19.57 mA | tt only | extracted core |
| DAC reference from 1.71 to 1.89 V | at most 1 % | 0.38 % | ss_cold | schematic |
| DAC reference after a power-up ramp, against its operating point | at most 1 % | 0.38 % | ss_cold | schematic |
| Devices refused by ngspice's model check | 0 | 0 | every corner | extracted core |
| Cell's peak conductance over the tank loss | at least 1.15 | 1.31 | ss | extracted core |
| The same at ff | at least 1.3 | 1.56 | ff | extracted core |
| Onset of the cell with coil, DAC and bias, inside the window | 12 to 56 | 25 to 34 | ff, ss_cold | extracted core |
| Net conductance steps that do not fall | 0 | 0 | every corner | extracted core |
| The same, 8 mismatch samples | 0 | 0 | ss_cold | extracted core |
| DAC DNL from its output current | at most 0.5 LSB | 0.025 LSB | ss_cold | extracted core |
| Model P1dB against transistors | at most 1 dB | 0.59 dB | tt | model against extracted core |

The same run gave these working figures.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Onset code, small-signal | 29 | 32 | 34 | 25 |
| Onset code, searched by the sequencer | 29 | 33 | 34 | 25 |
| Back-off code | 15 | 16 | 17 | 13 |
| Tuning code | 12 | 4 | 4 | 22 |
| Loaded Q over the three back-off codes | 20.6 to 22.6 | 22.8 to 24.8 | 21.3 to 23.1 | 19.9 to 22.2 |
| Gain at 1950 MHz, worst back-off code (dB) | 13.69 | 13.34 | 15.02 | 15.44 |
| Output 1 dB compression, worst back-off code (dBm) | -4.69 | -4.34 | -5.12 | -5.17 |
| Noise figure (dB) | 9.34 | 11.26 | 7.58 | 6.72 |
| Peak cell conductance over the tank loss (core bench) | 1.41 | 1.31 | 1.41 | 1.56 |
| DAC reference (uA), DAC LSB (uA) | 21.6, 5.49 | 22.8, 5.83 | 14.5, 3.56 | 19.7, 4.95 |
| Onset over mismatch samples (system bench) | 27 to 31 | | 30 to 35 | |

`signoff/pending` holds one item, the CPU budget of a system run (5 minutes
planned, 8.27 to 12.51 CPU minutes in this CI run); `make test` prints it. All
three planted faults were caught in the same run: the sequencer that keeps its
bit (sequencer bench), the gm stage's coupling MIMs at a hundredth (gain), and
the DAC's bit-4 source drawn at the size of bit 5 (`core_monotonic`). The
drawn core (`doc/core_layout.png`, 55 894 um2) passes DRC in the kit's KLayout
deck and in Magic, matches its schematic in LVS, and the layout fault (one
bank unit left out of the array) fails LVS as it should.

The DAC's reference is made wholly on chip. qtank_bias takes it from a
cascoded PTAT loop whose devices run near weak inversion, less about 2 uA
taken off through a poly resistor, so it uses nothing of the bench reference
IREF, which feeds only the gm stage, buffer and detector. The loop resistor
sets the DAC's scale and the loop its temperature law. The loop's branches are
cascoded with their drains held at the diodes' levels, and the reference moves
0.27 to 0.38 % from 1.71 to 1.89 V. Two static pins, COILTC1 and COILTC0,
steepen the law for a coil whose loss rises with temperature: each step adds
loop current into the reference and takes an equal VBE/R current off it at
27 C typical, so the value at 27 C stays. The start-up pull-up is 0.42 by
8 um, inside a valid model bin at every corner, and the `modelcheck` bench
runs the whole resonator's operating point with ngspice's model check on. The
attempts are in the design failures note, sections 24 to 31. `signoff run
--release` was not run on this commit.

The CI run of commit d7cfa41 took 37.3 minutes (2236 s) of wall time on
8 cores from the start of `.ci/run` to its end, alone on the machine, over the
30 minutes aimed at. It runs 15 system transients (the four corners, six
mismatch samples at tt and five at ss_cold), which took 8.27 to 12.51 CPU
minutes each on one thread (10.82 at tt). The new reference adds 34 devices to
every transient: on this machine the same system transient at tt took 591 s
with the new bias and 481 s with the old one, side by side, with the same
287 400 time points (design failures note, section 31). The earlier CI runs of
the old design measured 4.06 to 5.64 CPU minutes a system transient (4.40 and
4.70 at tt) and 13.5 to 16.1 minutes of wall time, so this machine ran the old
design's transient about 1.7 times slower than those runs did. `signoff/pending`
keeps the system budget open with its attempts (design failures note,
section 14).

A code searched at one condition and run at another is judged by four drift
benches, each at its corners' process: `drift` (-40 against 85 C),
`supplydrift` (1.71 against 1.89 V at the corner's temperature), `irefdrift`
(-40 against 85 C with IREF's temperature coefficient at -1.5e-3/K and at
+3.3e-3/K) and `coildrift` (-40 against 85 C with the top-metal coil and
COILTC = 2). The CI run gives the following, worst over the three back-off
codes.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Onset code at -40 C and 85 C | 30, 30 | 34, 32 | | 25, 27 |
| Searched at -40 C, run at 85 C: loaded Q | 22.7 to 25.0 | 24.8 to 27.2 | | 19.2 to 21.2 |
| Searched at 85 C, run at -40 C: loaded Q | 21.1 to 23.1 | 19.8 to 21.3 | | 22.7 to 25.5 |
| Onset code at 1.71 V and 1.89 V | 30, 29 | 32, 31 | 34, 32 | 26, 25 |
| Searched at 1.71 V, run at 1.89 V: loaded Q | 23.2 to 25.7 | 24.0 to 26.3 | 22.5 to 24.4 | 22.2 to 24.9 |
| Searched at 1.89 V, run at 1.71 V: loaded Q | 20.1 to 21.9 | 21.0 to 22.8 | 19.8 to 21.3 | 18.8 to 20.8 |
| IREF -1.5e-3/K, onset at -40 C and 85 C | 30, 29 | 33, 32 | | 25, 27 |
| IREF +3.3e-3/K, onset at -40 C and 85 C | 30, 30 | 34, 32 | | 25, 27 |
| IREF either coefficient: loaded Q, least rejection (dB) | 20.1 to 25.1, 9.61 | 19.7 to 27.4, 10.08 | | 19.1 to 25.9, 10.32 |
| Top-metal coil, COILTC = 2: onset at -40 C and 85 C | 35, 34 | 41, 38 | | 28, 31 |
| The same: loaded Q both ways, least rejection (dB) | 21.8 to 25.1, 11.28 | 22.6 to 27.0, 11.17 | | 19.4 to 29.3, 10.41 |

Before the reference was made on chip (commit d5d7469) the review measured a
loaded Q of 17.4 to 34.8 at ff with IREF's coefficient at +3.3e-3/K and 18.5
with codes found at 1.89 V run at 1.71 V. With the top-metal coil the select
holds a code from one end of the range to the other, and a code latched at
27 C for 40 K either way (datasheet section 5). The select that suits the coil
depends a little on the passive corner, and ff keeps 0.65 of loaded Q below
30 (design failures note, section 28).

The whole circuit with its sequencer was run the same way (`make sequence`,
commit d7cfa41, ss at 1.71 V):

| Searched at | Latched code | Operated at | Net conductance at f0 | Loaded Q | Gain, rejection |
|---|---|---|---|---|---|
| 85 C (onset 32, searched 33) | 17 | -40 C (onset 34) | +1.28 mS | 21.3 | 15.02 dB, 10.72 dB |
| -40 C (onset 34, searched 34) | 17 | 85 C (onset 32) | +1.10 mS | 24.8 | 14.09 dB, 12.16 dB |

Before the reference followed the onset law (commit 9335bf5) the same sequence
gave a loaded Q of 54.7 one way and 14.2 the other, with 18.9 and 7.9 dB of
rejection.

Three crossing corners, and the hot ones again with the coil's series loss
10 % higher (coil_loss = 1.10, coil Q 7.27), were run outside CI with
`make crossings` (`signoff sim` of `benches/crossings.toml`) at commit
cbf1e16, which has the circuits of the CI run.

| Figure | ff, 1.71 V, 85 C, low passives | ff, 1.89 V, -40 C, high passives | ss, 1.71 V, 85 C, low passives |
|---|---|---|---|
| Small-signal onset (core bench) | 28 | 32 | 27 |
| Onset over 8 mismatch samples (supply bench) | 26 to 29 | 29 to 34 | 25 to 29 |
| Peak cell conductance over the tank loss | 1.30 | 1.44 | 1.27 |
| Tuning code | 21 | 4 | 22 |
| Gain, rejection (dB), worst back-off code | 12.11, 11.43 | 15.70, 10.06 | 12.84, 11.45 |
| Loaded Q over the three back-off codes | 22.6 to 25.2 | 20.0 to 21.7 | 22.3 to 24.7 |
| Peak offset (MHz) | 0.92 | 6.29 | 3.78 |
| Output 1 dB compression (dBm) | -4.59 | -4.90 | -4.34 |
| Noise figure (dB) | 12.06 | 6.47 | 11.67 |
| Supply rejection, worst of 8 samples (dB) | 87.6 | 85.1 | 83.9 |
| Common-mode conductance at code 63 (mS) | 29.6 | 17.5 | 23.9 |
| Supply current, and with IREF at 52.5 uA (mA) | 20.37, 21.04 | 18.05, 18.77 | 19.90, 20.53 |
| DAC reference from power-up (uA) | 30.1 | 14.1 | 31.7 |
| System: searched onset, rejection, ring-down | 28, 11.71 dB, 23.2 dB | 33, 11.24 dB, 24.4 dB | 28, 12.36 dB, 21.2 dB |

| Figure, coil loss 10 % higher | ss, 1.71 V, 85 C | ss, 1.71 V, 85 C, low passives | ff, 1.71 V, 85 C, low passives |
|---|---|---|---|
| Small-signal onset (core bench) | 39 | 33 | 34 |
| Peak cell conductance over the tank loss | 1.20 | 1.17 | 1.20 |
| System: searched onset, latched code | 39, 20 | 34, 17 | 34, 17 |
| Gain, rejection (dB), worst back-off code | 12.99, 11.14 | 12.98, 11.49 | 12.19, 11.40 |
| Loaded Q over the three back-off codes | 21.9 to 23.5 | 22.5 to 24.7 | 22.9 to 25.1 |
| Peak offset (MHz) | 0.43 | 2.11 | 2.78 |
| System: rejection, ring-down | 12.02 dB, 22.4 dB | 12.36 dB, 21.3 dB | 11.77 dB, 23.0 dB |

Every onset at the corners and crossings lies between codes 25 and 39, and
with mismatch between 25 and 35, so onset-1 and onset+1 stay at least four
codes inside the sequencer's window of codes 12 to 56, with the lossier coil
too. Every search at the crossings is within 1 LSB. Every row judged at the
crossings is met there, except two that the sign-off judges at one corner
only: core_peak_ratio, judged at ff, reads 1.27 at ss with low passives and
1.30 at ff with low passives (at least 1.15 by the row core_peak_margin), and
the supply current, judged at tt, reaches 20.37 mA at ff, 1.71 V and 85 C
with low passives, where the cell runs at its largest current (21.04 mA with
IREF at 52.5 uA). The tuning codes stay between 4 and 22 of 31. Every onset
stays inside the window down to a coil Q of 6.45 at 85 C (`make coilmargin`,
datasheet section 5).

The Verilog-A model (`model/qtank.va`, datasheet section 7) takes its
parameters from block simulations at each corner in the `model` bench, gm
stage, cell and buffer each with a third-order term. Its card has no
temperature law and no COILTC select. In the CI run it agrees with the
transistors at 1950 MHz within 0.006 dB at tt, 0.017 dB at ss, 0.008 dB at
ss_cold and 0.001 dB at ff, and its output 1 dB compression point reads 0.59,
0.46, 0.34 and 0.45 dB above the transistors' at the nominal back-off code
(-4.10 against -4.69, -3.84 against -4.30, -4.74 against -5.08 and -4.72
against -5.17 dBm). `make model` carried it over all 32 tuning codes and
64 DAC codes at every corner and compared up to six code pairs a corner that
no bench visits with transistor AC runs (`benches/model_sweep.py`, commit
d7cfa41, run with `make plots`).

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Code pairs compared | 6 | 6 | 6 | 5 |
| Largest peak frequency error (MHz) | 6.8 | 5.3 | 5.4 | 4.8 |
| Largest peak gain error (dB) | 0.30 | 0.23 | 0.16 | 0.67 |
| Largest loaded Q error | 5.1 % | 2.1 % | 2.1 % | 5.5 % |
| Onset at the chosen tuning code, model and transistors | 29, 29 | 32, 32 | 34, 34 | 25, 25 |
| Model onset over the 32 tuning codes | 21 to 48 | 28 to none | 30 to none | 16 to 29 |
| Model f0 over the tuning codes at the back-off code (MHz) | 1773 to 2087 | 1685 to 2000 | 1687 to 2004 | 1874 to 2189 |

The largest errors lie at tuning codes far from the chosen one, where the
bank's capacitance and loss depart from one weight a bit. "None" means that no
DAC code reaches onset at tuning codes 21 and up at ss and 28 and up at
ss_cold, where the model's centre frequency lies at 1770 MHz or below, so the
sequencer would set ERROR there. At ff one of the six pairs falls on the chosen
tuning code and is left out.

The curves below come from `make plots` (`doc/plots.py`, generated files) at
commit d7cfa41, which runs the response, core and compression benches at every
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
transistors. `make crossings` runs the crossing corners and `make coilmargin`
the coil margins and each COILTC select with its coil, both outside CI. The
datasheet is `doc/datasheet.rst`.

## 3. Ports

The top level `ikat_qtank` (`spice/ikat_qtank.spice`) has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, shared with digital logic |
| INP, INN | input | signal from a 100 ohm differential source, AC-coupled inside |
| OUTP, OUTN | output | into 100 ohm differential |
| IREF | input | 50 uA ±5 % bench reference current into the bias mirror of the gm stage, buffer and detector, temperature coefficient -1.5e-3 to +3.3e-3/K; the DAC reference does not use it |
| TUNE4 to TUNE0 | input | switched-MIM bank code, about 27 fF differential a step extracted |
| QCODE5 to QCODE0 | input | Q-enhancement DAC code, about 145 uA of cell current per side a step at tt, rising with temperature as the onset current does |
| COILTC1, COILTC0 | input, static | temperature slope of the DAC reference for the coil: 0 for a coil of flat Q (the specification's), 2 for one whose loss follows the kit's top metal |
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
reference follows the onset current over temperature and holds against the
supply, so a latched code holds from -40 to 85 C and from 1.71 to 1.89 V with
the specification's coil, and from one end of the temperature range to the
other with a top-metal coil and COILTC = 2. The search still runs at every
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
