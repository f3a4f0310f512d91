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
clean clone of commit 7e839ce with an empty HOME (`signoff run` on
`signoff/ikat_qtank.toml`, `signoff/qtank_core.toml`, `signoff/qtank_gm.toml`
and `signoff/qtank_buffer.toml`, verdicts SIGNOFF PASS on all four). The
datasheet (`doc/datasheet.rst`) carries the same figures with the typical
value beside each worst one.
The signal path is drawn: the gm stage, the core (negative-resistance cell
and tuning bank) and the buffer. Every whole-resonator bench simulates their
extractions, the view named "extracted RF path" below: signoff's C-only
extraction of each block with its parallel fingers merged
(`layout/merge_fingers.py`) and, for the core's and the buffer's followers,
the part of their p-well junction that the extraction leaves out
(`layout/well_junction.py`, from the wells in the GDS and the kit's junction).
Still estimated are the routing between the blocks in the top level
(`spice/ikat_qtank.spice` names it) and the wire resistance inside the blocks;
the bias, DAC, detector and comparator are simulated from their schematics,
and only the model rows come from the model. Each figure is the worst over the
corners tt (1.80 V, 27 C), ss (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff
(1.89 V, -40 C), at the worst of the three back-off codes that onset-1, onset
and onset+1 give, unless the row names fewer corners.

| Row | Limit | Result | Where | View |
|---|---|---|---|---|
| Peak offset from 1950 MHz | at most 10 MHz | 4.90 MHz | ss_cold | extracted RF path |
| Rejection at 2110 MHz | at least 8 dB | 10.22 dB | ff | extracted RF path |
| Gain at 1950 MHz, input pins to 100 ohm | at least 3 dB | 13.30 dB | ss | extracted RF path |
| Noise figure at 1950 MHz (source at 290 K) | at most 15 dB | 11.59 dB | ss | extracted RF path |
| Output 1 dB compression | at least -6 dBm | -5.22 dBm | ss_cold | extracted RF path |
| VDD to output at 100 MHz, 8 mismatch samples a corner | at least 30 dB | 79.4 dB | ff, sample 5 | extracted RF path |
| Searched onset against small-signal onset | at most 1 LSB | 1 LSB | ff | extracted RF path |
| The same with 6 mismatch samples | at most 1 LSB | 1 LSB | tt | extracted RF path |
| The same with 5 mismatch samples at ss_cold (own row) | at most 1 LSB | 1 LSB | ss_cold | extracted RF path |
| Ring-down at the back-off code | at least 0 dB | 22.8 dB | ss | extracted RF path |
| Supply current, test mode off | at most 20 mA | 19.21 mA | tt only | extracted RF path |
| Whole circuit with sequencer, rejection | at least 8 dB | 11.35 dB at tt, 11.11 dB worst | ss_cold | extracted RF path |
| Common-mode conductance at code 63 | at least 0 mS | 16.1 mS | ss_cold | extracted RF path |
| Drawn core: peak offset, DRC, LVS, LEF (`signoff/qtank_core.toml`) | at most 10 MHz, 0, match, checked | 5.24 MHz (ff), 0, match, checked | every corner | extracted core |
| Model gain at 1950 MHz against transistors | at most 1 dB | 0.028 dB | ss_cold | model against extracted RF path |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL |
| Sequencer flow: violations, setup and hold slack slow, fast | 0, 0 ns | 0; 9.26, 1.03; 13.84, 0.20 ns | ss 1.60 V 100 C, ff 1.95 V -40 C | routed |
| Stretch: rejection at 2110 MHz | at least 12 dB | 10.22 dB, missed | ff | extracted RF path |
| Stretch: noise figure | at most 10 dB | 11.59 dB, missed (9.61 dB at tt) | ss | extracted RF path |

The configurations' own rows hold margins that the specification does not
name. The same run judges them, and they gate it as the binding rows do.

| Own row | Limit | Result | Where | View |
|---|---|---|---|---|
| Drawn gm stage (`signoff/qtank_gm.toml`): transconductance into AC-shorted drains at 1950 MHz; DRC, LVS, LEF | at least 6.5 mS; 0, match, checked | 7.16 mS (8.29 at tt); 0, match, checked | ss | extracted gm stage |
| Drawn buffer (`signoff/qtank_buffer.toml`): loss from TP and TN into 100 ohm at 1950 MHz; DRC, LVS, LEF | at most 4.6 dB; 0, match, checked | 2.42 dB (2.33 at tt); 0, match, checked | ss | extracted buffer |
| Tuning code at the back-off code | 2 to 29 | 4 to 22 | ss, ff | extracted RF path |
| Code searched at one end of -40 to 85 C, run at the other: rejection, gain | at least 8 dB, 3 dB | 10.11 dB, 11.01 dB | ss, ff | extracted RF path |
| The same: loaded Q | 18 to 30 | 19.38 to 25.74 | ff, ss | extracted RF path |
| Code searched at one end of 1.71 to 1.89 V, run at the other: rejection, gain | at least 8 dB, 3 dB | 9.86 dB, 12.61 dB | ff, ss | extracted RF path |
| The same: loaded Q | 18 to 30 | 18.13 to 26.50 | ff, ss | extracted RF path |
| Temperature step with IREF's coefficient at -1.5e-3/K and +3.3e-3/K: rejection, gain | at least 8 dB, 3 dB | 9.86 dB, 11.17 dB | tt, ff | extracted RF path |
| The same: loaded Q | 18 to 30 | 19.66 to 25.43 | ff, ss | extracted RF path |
| Temperature step with the top-metal coil and COILTC = 2: rejection, gain | at least 8 dB, 3 dB | 10.50 dB, 11.57 dB | ff | extracted RF path |
| The same: loaded Q | 18 to 30 | 20.01 to 28.13 | ff | extracted RF path |
| Supply current with IREF at 52.5 uA | at most 20 mA | 19.90 mA | tt only | extracted RF path |
| DAC reference from 1.71 to 1.89 V | at most 1 % | 0.38 % | ss_cold | schematic |
| DAC reference after a power-up ramp, against its operating point | at most 1 % | 0.38 % | ss_cold | schematic |
| Devices refused by ngspice's model check | 0 | 0 | every corner | extracted RF path |
| Cell's peak conductance over the tank loss | at least 1.15 | 1.28 | ss | extracted RF path |
| The same at ff | at least 1.3 | 1.53 | ff | extracted RF path |
| Onset of the cell with coil, DAC and bias, inside the window | 12 to 56 | 25 to 36 | ff, ss_cold | extracted RF path |
| Net conductance steps that do not fall | 0 | 0 | every corner | extracted RF path |
| The same, 8 mismatch samples | 0 | 0 | ss_cold | extracted RF path |
| DAC DNL from its output current | at most 0.5 LSB | 0.025 LSB | ss_cold | extracted RF path |
| Model P1dB against transistors | at most 1 dB | 0.56 dB | ss_cold | model against extracted RF path |

The same run gave these working figures. The tuning code's distance from the
bank's ends (0 and 31) is given beside it.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Onset code, small-signal | 30 | 34 | 36 | 25 |
| Onset code, searched by the sequencer | 30 | 34 | 36 | 26 |
| Back-off code | 15 | 17 | 18 | 13 |
| Tuning code (from code 0, from code 31) | 12 (12, 19) | 4 (4, 27) | 5 (5, 26) | 22 (22, 9) |
| Loaded Q over the three back-off codes | 21.6 to 23.7 | 23.1 to 25.1 | 20.9 to 22.5 | 19.1 to 21.2 |
| Gain at 1950 MHz, worst back-off code (dB) | 14.03 | 13.30 | 14.63 | 15.20 |
| Output 1 dB compression, worst back-off code (dBm) | -4.70 | -4.16 | -5.22 | -5.03 |
| Noise figure (dB) | 9.61 | 11.59 | 7.88 | 6.69 |
| Peak cell conductance over the tank loss (core bench) | 1.39 | 1.28 | 1.36 | 1.53 |
| DAC reference (uA), DAC LSB (uA) | 21.6, 5.49 | 22.8, 5.83 | 14.5, 3.56 | 19.7, 4.95 |
| gm stage (mS), buffer loss (dB), drawn blocks alone | 8.29, 2.33 | 7.16, 2.42 | 8.81, 1.99 | 10.45, 2.10 |
| Onset over mismatch samples (system bench) | 28 to 32 | | 33 to 39 | |

The gm stage and buffer were schematics with estimated wiring in the CI run
of commit d7cfa41, the last before they were drawn. Drawing them moved each
corner as below (worst back-off code; "before" from that run, "after" from
the CI run of commit 7e839ce).

| Figure, before / after | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Tuning code | 12 / 12 | 4 / 4 | 4 / 5 | 22 / 22 |
| Onset code, small-signal | 29 / 30 | 32 / 34 | 34 / 36 | 25 / 25 |
| Gain at 1950 MHz (dB) | 13.69 / 14.03 | 13.34 / 13.30 | 15.02 / 14.63 | 15.44 / 15.20 |
| Rejection at 2110 MHz (dB) | 10.84 / 11.20 | 11.48 / 11.40 | 10.72 / 10.99 | 10.46 / 10.22 |
| Noise figure (dB) | 9.34 / 9.61 | 11.26 / 11.59 | 7.58 / 7.88 | 6.72 / 6.69 |
| Output 1 dB compression (dBm) | -4.69 / -4.70 | -4.34 / -4.16 | -5.12 / -5.22 | -5.17 / -5.03 |

The drawn blocks add about 7 fF (gm stage) and 50 fF (buffer) to each tank
pin. The core's fixed MIM was cut from 4 by 4 to 2 by 2 um to give that back,
which keeps ss at tuning code 4 (design failures note, section 34), and the
bank's switches are low-Vt devices, whose smaller on-resistance keeps the
onset law at ff's high tuning codes (section 35).

`signoff/pending` holds one item, the CPU budget of a system run (5 minutes
planned, 8.41 to 11.27 CPU minutes in this CI run); `make test` prints it. All
six planted faults were caught in the same run, each a deliberate test patch
applied to a copy: the sequencer that keeps its bit (sequencer bench), the
COILTC bit-1 VBE/R leg of the bias drawn at the size of bit 0
(`coil_drift_q_low`) and the DAC's bit-4 source drawn at the size of bit 5
(`core_monotonic`) in `signoff/ikat_qtank.toml`, and in the drawn blocks one
bank unit left out of the core's array, one finger left out of the gm stage's
input pair and one finger left out of the buffer's cascode MC2, each of which
fails LVS. The three drawn blocks (`doc/layout.png`: core 55 507 um2, gm stage
7 121 um2, buffer 16 488 um2) pass DRC in the kit's KLayout deck and in Magic,
match their schematics in LVS, and each has a LEF that signoff checks.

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
attempts are in the design failures note, sections 24 to 31.

`signoff run --release` was run on commit 7e839ce in the CI run's clone after
that run, side by side with the runs outside CI (`-j 6` for the whole
resonator, `-j 2` for each drawn block): SIGNOFF PASS on all four
configurations, ikat_qtank with 51 of 51 rows and 3 of 3 faults, and
qtank_core, qtank_gm and qtank_buffer each with DRC, LVS, LEF, extraction,
their rows and their layout fault passed.

The CI run of commit 7e839ce took 35.8 minutes (2145 s) of wall time on
8 cores from the start of `.ci/run` to its end, alone on the machine, over the
25 minutes aimed at. It runs 15 system transients (the four corners, six
mismatch samples at tt and five at ss_cold), which took 8.41 to 11.27 CPU
minutes each on one thread (8.41 at tt). The CI run of commit d7cfa41, with
the gm stage and buffer as schematics, took 37.3 minutes on this machine and
8.27 to 12.51 CPU minutes a system transient. The on-chip reference added 34
devices to every transient (design failures note, section 31), and the earlier
CI runs of the old design, on a machine that ran the same transient about 1.7
times faster, measured 13.5 to 16.1 minutes of wall time. `signoff/pending`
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
| Onset code at -40 C and 85 C | 30, 31 | 36, 34 | | 25, 26 |
| Searched at -40 C, run at 85 C: loaded Q | 21.7 to 23.7 | 23.7 to 25.7 | | 19.4 to 21.5 |
| Searched at 85 C, run at -40 C: loaded Q | 20.1 to 22.0 | 20.2 to 21.8 | | 21.6 to 24.1 |
| Onset code at 1.71 V and 1.89 V | 31, 29 | 34, 33 | 36, 34 | 26, 25 |
| Searched at 1.71 V, run at 1.89 V: loaded Q | 22.1 to 24.3 | 24.2 to 26.5 | 22.0 to 23.8 | 21.6 to 24.1 |
| Searched at 1.89 V, run at 1.71 V: loaded Q | 19.3 to 21.0 | 21.3 to 23.1 | 19.5 to 20.9 | 18.1 to 20.0 |
| IREF -1.5e-3/K, onset at -40 C and 85 C | 30, 30 | 35, 34 | | 26, 26 |
| IREF +3.3e-3/K, onset at -40 C and 85 C | 30, 31 | 35, 34 | | 25, 27 |
| IREF either coefficient: loaded Q, least rejection (dB) | 20.1 to 23.9, 9.86 | 20.0 to 25.4, 10.03 | | 19.7 to 24.5, 10.00 |
| Top-metal coil, COILTC = 2: onset at -40 C and 85 C | 36, 36 | 44, 39 | | 29, 30 |
| The same: loaded Q both ways, least rejection (dB) | 22.6 to 25.5, 11.56 | 21.3 to 27.2, 10.52 | | 20.0 to 28.1, 10.50 |

The thinnest of these is the supply step at ff: codes found at 1.89 V and run
at 1.71 V give a loaded Q of 18.13 against the row's 18. Before the bank's
switches were low-Vt (CI run of commit ce27899) the top-metal coil moved the
onset at ff from 28 to 32 and gave a loaded Q of 31.59, over the row's 30
(design failures note, section 35); that run's other rows were met.
Before the reference was made on chip (commit d5d7469) the review measured a
loaded Q of 17.4 to 34.8 at ff with IREF's coefficient at +3.3e-3/K and 18.5
with codes found at 1.89 V run at 1.71 V.

The whole circuit with its sequencer was run the same way (`make sequence`,
commit 7e839ce, ss at 1.71 V, side by side with other runs):

| Searched at | Latched code | Operated at | Net conductance at f0 | Loaded Q | Gain, rejection |
|---|---|---|---|---|---|
| 85 C (onset 34, searched 34) | 17 | -40 C (onset 36) | +1.40 mS | 19.5 | 14.01 dB, 10.44 dB |
| -40 C (onset 36, searched 36) | 18 | 85 C (onset 34) | +1.09 mS | 25.1 | 14.01 dB, 12.05 dB |

Before the reference followed the onset law (commit 9335bf5) the same sequence
gave a loaded Q of 54.7 one way and 14.2 the other, with 18.9 and 7.9 dB of
rejection.

Three crossing corners, and the hot ones again with the coil's series loss
10 % higher (coil_loss = 1.10, coil Q 7.27), were run outside CI with
`make crossings` (`signoff sim` of `benches/crossings.toml`) at commit
7e839ce, side by side with other runs.

| Figure | ff, 1.71 V, 85 C, low passives | ff, 1.89 V, -40 C, high passives | ss, 1.71 V, 85 C, low passives |
|---|---|---|---|
| Small-signal onset (core bench) | 27 | 34 | 27 |
| Onset over 8 mismatch samples (supply bench) | 27 to 29 | 32 to 37 | 26 to 29 |
| Peak cell conductance over the tank loss | 1.32 | 1.39 | 1.27 |
| Tuning code (from code 0, from code 31) | 20 (20, 11) | 5 (5, 26) | 21 (21, 10) |
| Gain, rejection (dB), worst back-off code | 11.55, 10.72 | 15.77, 10.46 | 12.62, 11.14 |
| Loaded Q over the three back-off codes | 21.2 to 23.6 | 19.7 to 21.3 | 22.1 to 24.5 |
| Peak offset (MHz) | 4.25 | 3.44 | 2.26 |
| Output 1 dB compression (dBm) | -4.45 | -4.98 | -4.20 |
| Noise figure (dB) | 12.01 | 6.51 | 11.92 |
| Supply rejection, worst of 8 samples (dB) | 81.9 | 80.1 | 80.9 |
| Common-mode conductance at code 63 (mS) | 31.2 | 20.3 | 24.9 |
| Supply current, and with IREF at 52.5 uA (mA) | 20.11, 21.17 | 18.37, 19.10 | 19.90, 20.53 |
| DAC reference from power-up (uA) | 30.1 | 14.1 | 31.7 |
| System: searched onset, rejection, ring-down | 27, 11.99 dB, 22.4 dB | 35, 11.21 dB, 24.7 dB | 28, 12.33 dB, 21.5 dB |

| Figure, coil loss 10 % higher | ss, 1.71 V, 85 C | ss, 1.71 V, 85 C, low passives | ff, 1.71 V, 85 C, low passives |
|---|---|---|---|
| Small-signal onset (core bench) | 41 | 34 | 33 |
| Peak cell conductance over the tank loss | 1.18 | 1.16 | 1.21 |
| Tuning code (from code 0, from code 31) | 4 (4, 27) | 22 (22, 9) | 21 (21, 10) |
| System: searched onset, latched code | 41, 21 | 35, 18 | 34, 17 |
| Gain, rejection (dB), worst back-off code | 12.87, 11.00 | 13.23, 11.98 | 11.51, 11.03 |
| Loaded Q over the three back-off codes | 22.0 to 23.6 | 23.8 to 26.0 | 21.2 to 23.2 |
| Peak offset (MHz) | 3.59 | 3.43 | 2.89 |
| System: rejection, ring-down | 12.02 dB, 22.4 dB | 12.76 dB, 20.2 dB | 11.91 dB, 22.7 dB |

Every onset at the corners and crossings lies between codes 25 and 41, and
with mismatch between 24 and 39, so onset-1 and onset+1 stay at least four
codes inside the sequencer's window of codes 12 to 56, with the lossier coil
too. Every search at the crossings is within 1 LSB. The tuning codes at the
corners and crossings lie between 4 and 22 of 31, at least 4 codes from
either end of the bank. Every row judged at the crossings is met there, except
two that the sign-off judges at one corner only: core_peak_ratio, judged at
ff, reads 1.27 at ss with low passives (at least 1.15 by the row
core_peak_margin), and the supply current, judged at tt, reaches 20.11 mA at
ff, 1.71 V and 85 C with low passives, where the cell runs at its largest
current (21.17 mA with IREF at 52.5 uA, and 20.53 mA at ss with low passives).
Every onset stays inside the window down to a coil Q of 6.56 at 85 C
(`make coilmargin`, datasheet section 5).

The Verilog-A model (`model/qtank.va`, datasheet section 7) takes its
parameters from block simulations at each corner in the `model` bench, gm
stage, cell and buffer each with a third-order term. Its card has no
temperature law and no COILTC select. In the CI run it agrees with the
transistors at 1950 MHz within 0.004 dB at tt, 0.019 dB at ss, 0.028 dB at
ss_cold and 0.004 dB at ff, and its output 1 dB compression point reads 0.54,
0.38, 0.56 and 0.38 dB above the transistors' at the nominal back-off code
(-3.94 against -4.48, -3.78 against -4.16, -4.57 against -5.13 and -4.65
against -5.03 dBm). `make model` carried it over all 32 tuning codes and
64 DAC codes at every corner and compared up to six code pairs a corner that
no bench visits with transistor AC runs (`benches/model_sweep.py`, commit
7e839ce, its sweep run with `-j 2`).

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Code pairs compared | 6 | 6 | 6 | 5 |
| Largest peak frequency error (MHz) | 7.1 | 5.8 | 6.7 | 4.9 |
| Largest peak gain error (dB) | 0.29 | 0.20 | 0.14 | 0.75 |
| Largest loaded Q error | 5.1 % | 2.3 % | 2.8 % | 5.4 % |
| Onset at the chosen tuning code, model and transistors | 30, 30 | 34, 34 | 36, 36 | 26, 25 |
| Model onset over the 32 tuning codes | 22 to 49 | 29 to none | 31 to none | 17 to 30 |
| Model f0 over the tuning codes at the back-off code (MHz) | 1772 to 2088 | 1686 to 2004 | 1686 to 2006 | 1872 to 2186 |

The largest errors lie at tuning codes far from the chosen one, where the
bank's capacitance and loss depart from one weight a bit. "None" means that no
DAC code reaches onset at tuning codes 20 and up at ss and 28 and up at
ss_cold, where the model's centre frequency lies at 1780 MHz or below, so the
sequencer would set ERROR there. At ff one of the six pairs falls on the chosen
tuning code and is left out.

The curves below come from the steps of `make plots` (`doc/plots.py`,
generated files) at commit 7e839ce: the response, core and compression benches
at every corner on the extracted RF path, and the model sweep, run with
`-j 2` after the kernel stopped one corner of a `-j 4` sweep for want of
memory beside other runs. The layout picture comes from `make layout`
(`layout/plot_layout.py`).

![Response at the back-off code](doc/response.png)

![Net tank conductance against DAC code](doc/conductance.png)

![Compression at the worst corner](doc/compression.png)

![Model centre frequency against tuning code](doc/tuning.png)

![Drawn core, gm stage and buffer](doc/layout.png)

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

`make typ` runs the response and system benches at tt without mismatch
samples, keeps every tool's log in `build/typ` and `build/layout`, and ends
with a table of the figures and rows. `make corners` runs every bench at every
corner, and `make tmsearch CORNER=ss` runs the test-mode search at one corner
and prints the onset code. `make layout` draws the core, the gm stage and the
buffer with Magic (GDS and LEF), checks DRC, LVS and each LEF with `signoff`,
extracts them and renders `doc/layout.png`. `make blocks` runs the block testbenches of the detector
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
| `layout/` | Magic Tcl scripts of the drawn core, gm stage and buffer with their shared drawing procedures, the finger merge and well junction of their extractions, the layout picture |
| `spice/` | coil model and top level `ikat_qtank`, with the estimated routing between blocks that is not drawn yet |
| `rtl/`, `verif/` | test sequencer, its Icarus testbenches and d_cosim build |
| `flow/` | the stock OpenROAD flow for the sequencer, sky130hd |
| `benches/` | whole-resonator benches, run by `signoff` as command benches |
| `model/` | Verilog-A model of the resonator, compiled with OpenVAF |
| `python/qtank/` | measurement and search code used by the benches, with tests in `tests/python/` |
| `tests/` | unit tests and their inputs (`tests/cases/`), and the planted faults (`tests/faults/`), each a deliberate test patch that signoff applies to a copy |
| `signoff/` | the four configurations (whole resonator, drawn core, gm stage and buffer), locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and the generators of the datasheet's tables and plots |

The benches are Python command benches rather than plain decks, because each
one searches its own tuning and back-off codes over 20 to 30 AC analyses on one
loaded circuit through ngspice's shared library. The system bench runs its
transient with the sequencer in d_cosim as a separate `ngspice -b` process,
because a d_cosim circuit allows one analysis per process.
