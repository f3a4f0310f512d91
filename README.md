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

Every figure below comes from one CI run, `make test` on a clean clone of
commit b05cf58 (`signoff run signoff/ikat_qtank.toml -j 8`, verdict SIGNOFF
OPEN), and from the schematic: no block is drawn yet, so nothing is extracted,
and no figure comes from the model. Each is the worst over the corners tt
(1.80 V, 27 C), ss (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff (1.89 V,
-40 C), at the worst of the three back-off codes that onset-1, onset and
onset+1 give, unless the row names fewer corners.

| Row | Limit | Result | Where | View |
|---|---|---|---|---|
| Peak offset from 1950 MHz | at most 10 MHz | 1.09 MHz | ff | schematic |
| Rejection at 2110 MHz | at least 8 dB | 11.02 dB | ff | schematic |
| Gain at 1950 MHz, input pins to 100 ohm | at least 3 dB | 7.36 dB | ss | schematic |
| Noise figure at 1950 MHz | at most 15 dB | 10.70 dB | ss | schematic |
| Output 1 dB compression | at least -6 dBm | -12.80 dBm, **missed** (-10.70 at tt) | ff | schematic |
| VDD to output at 100 MHz, 8 mismatch samples a corner | at least 30 dB | 66.1 dB | tt, sample 2 | schematic |
| Searched onset against small-signal onset | at most 1 LSB | 1 LSB | tt, ss | schematic |
| The same with 6 mismatch samples | at most 1 LSB | 1 LSB | tt | schematic |
| Ring-down at the back-off code | at least 0 dB | 19.4 dB | ss | schematic |
| Supply current, test mode off | at most 20 mA | 14.97 mA | tt only | schematic |
| Whole circuit with sequencer, rejection | at least 8 dB | 12.54 dB at tt, 12.09 dB worst | ff | schematic |
| Common-mode conductance at code 63 | at least 0 mS | 9.44 mS | ss_cold | schematic |
| Model gain against transistors | at most 1 dB | not built | | |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL |
| Sequencer flow: violations, setup and hold slack slow, fast | 0, 0 ns | 0; 4.51, 0.98; 12.41, 0.19 ns | ss 1.60 V 100 C, ff 1.95 V -40 C | routed |
| Stretch: rejection at 2110 MHz | at least 12 dB | 11.02 dB, missed | ff | schematic |
| Stretch: noise figure | at most 10 dB | 10.70 dB, missed | ss | schematic |

The same run gave these working figures.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Onset code, small-signal | 36 | 38 | 30 | 23 |
| Onset code, searched by the sequencer | 37 | 39 | 30 | 23 |
| Back-off code | 20 | 21 | 16 | 13 |
| Tuning code | 16 | 6 | 6 | 29 |
| Loaded Q over the three back-off codes | 23.4 to 25.3 | 25.2 to 27.1 | 24.6 to 26.5 | 21.4 to 24.3 |
| Core bench onset (cell, coil, DAC, bias alone) | 36 | 40 | 31 | 22 |

The open rows and parts are listed in `signoff/pending`, which `make test`
prints. The compression row is missed by about 5 dB at every corner, and its
attempts are recorded in `doc/failures.rst`.

One system transient at tt (whole circuit with the sequencer in d_cosim,
9 us) took 10.1 CPU minutes on one thread as `ngspice -b`, run beside two other
simulations on an 8-core machine, twice the 5 minutes planned. The CI run above
took 19.5 minutes of wall time on 8 cores, from the start of `.ci/run` to its
end.

Three crossing corners were run outside CI with `make crossings`
(`benches/crossings.toml`, one nominal run each, schematic): ff at 1.71 V and
85 C with low passives, ff at 1.89 V and -40 C with high passives, and ss at
1.71 V and 85 C with low passives. Every row that these benches judge was met
there. The table gives the figures that come closest to a limit.

| Figure | ff, 1.71 V, 85 C | ff, high passives | ss, low passives |
|---|---|---|---|
| Small-signal and searched onset | 51, 52 | 20 | 49, 50 |
| Tuning code | 29 | 6 | 29 |
| Gain, rejection (dB) | 7.88, 12.51 | 11.55, 10.87 | 7.87, 12.82 |
| Peak offset (MHz) | 3.66 | 4.84 | 1.85 |
| Noise figure (dB) | 10.85 | 7.48 | 11.07 |
| Supply current (mA) | 16.1 | 14.6 | 14.0 |
| System rejection, ring-down (dB) | 13.39, 18.7 | not run | 13.57, 18.2 |

At 85 C with low passives the onset lies 5 to 7 codes below the top of the
sequencer window and the tuning code 2 codes below the top of the bank, which
leaves less margin there than at the locked corners.

The curves below come from `make plots` (`doc/plots.py`, generated files),
which runs the response and core benches at every corner on the schematic.

![Response at the back-off code](doc/response.png)

![Net tank conductance against DAC code](doc/conductance.png)

## 2. Set-up

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its shared
library and XSPICE code models, xschem, Magic, Netgen, KLayout, Icarus
Verilog 13, Yosys, the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with
NumPy and pytest, and `signoff`, the project's sign-off command. `signoff` decides: its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
check that failed is listed in `signoff/pending`.

    make typ      # whole resonator on transistors at 1.8 V and 27 C
    make test     # unit tests, sequencer bench, signoff on every configuration

`make corners` runs every bench at every corner, and `make tmsearch CORNER=ss`
runs the test-mode search at one corner and prints the onset code. `make layout`
draws the core with Magic, checks DRC and LVS, extracts it and renders
`doc/core_layout.png`. `make blocks` runs the block testbenches of the detector
and comparator. `make model` stops with an error until the Verilog-A model
exists.

## 3. Ports

The top level `ikat_qtank` (`spice/ikat_qtank.spice`) has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, shared with digital logic |
| INP, INN | input | signal from a 100 ohm differential source, AC-coupled inside |
| OUTP, OUTN | output | into 100 ohm differential |
| IREF | input | 50 uA bench reference current into the bias mirror |
| TUNE4 to TUNE0 | input | switched-MIM bank code, about 27 fF differential a step extracted |
| QCODE5 to QCODE0 | input | Q-enhancement DAC code, about 110 uA of cell current per side a step at tt |
| TEST | input | test mode; the detector and comparator draw no current while it is low |
| KICK | input | a rising edge rings the tank with a single pulse of about 0.25 ns |
| HOLD_RST | input | resets the detector's hold capacitors |
| CMP_CLK | input | StrongARM clock; FLAG is valid within 2 ns of its rising edge |
| FLAG | output | 1 when the tank oscillates |

## 4. Test mode

With the input quiet, `qtank_seq` runs seven trials of 57 cycles of the 50 MHz
reference clock: code 0, then a successive-approximation step for each bit
from the MSB. Each trial quenches the tank at code 0, settles at the trial code,
kicks the tank, waits 48 cycles and clocks the comparator. The onset is one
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
| `python/qtank/` | measurement and search code used by the benches, with tests in `tests/python/` |
| `signoff/` | the two configurations (whole resonator, drawn core), locked limits and the pending list |
| `doc/` | design review and design failures |

The benches are Python command benches rather than plain decks, because each
one searches its own tuning and back-off codes over 20 to 30 AC analyses on one
loaded circuit through ngspice's shared library. The system bench runs its
transient with the sequencer in d_cosim as a separate `ngspice -b` process,
because a d_cosim circuit allows one analysis per process.
