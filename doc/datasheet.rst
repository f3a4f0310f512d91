.. ==========================================================================
.. datasheet.rst         ikat-qtank resonator datasheet
.. ==========================================================================

====================
ikat-qtank datasheet
====================

1. Description and block diagram
================================

ikat-qtank is a second-order bandpass resonator at 1950 MHz on SKY130, for the
transmit path of a UMTS-class transceiver, where it is placed between the
quadrature up-converter and the PA driver. A cascoded differential pair drives
an LC tank. The tank is a 3 nH centre-tapped coil outside the core, a fixed MIM
capacitor and a 5-bit switched-MIM bank. A source-follower buffer drives a
100 ohm differential load.

Most of the tank loss is cancelled by a differential source follower with
capacitive feedback, the CMOS form of the differential common-collector
negative resistance. Its current, and with it the loaded Q, is set by a 6-bit
current DAC. The DAC's reference is made on the chip with the temperature law
of the cell's onset current, and two static pins (COILTC1, COILTC0) steepen
that law for a coil whose loss rises as it warms. The DAC code is found on the
chip in test mode. An on-chip
sequencer kicks the tank, a peak detector and a StrongARM comparator report
whether it oscillates, and a successive-approximation search finds the onset
code. A fixed back-off from the onset then gives the code for normal operation.

The signal path is drawn: the gm stage (qtank_gm), the negative-resistance
cell with the tuning bank (the core, qtank_core) and the buffer (qtank_buffer),
each with a LEF (section 9). The bias, DAC, detector and comparator are
schematics in the top level ``ikat_qtank``, and the sequencer (qtank_seq) is
SystemVerilog. The block diagram shows how they are connected.

::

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

2. Pins
=======

The pins of ``ikat_qtank`` are listed below in the order of its subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V, shared with digital logic
   * - INP, INN
     - input
     - signal from a 100 ohm differential source, AC-coupled inside
   * - OUTP, OUTN
     - output
     - drives 100 ohm differential
   * - IREF
     - input
     - 50 uA ±5 % reference current into the bias mirror of the gm stage,
       buffer and detector, with a temperature coefficient from -1.5e-3 to
       +3.3e-3/K. The DAC reference does not use it.
   * - TUNE4 to TUNE0
     - input
     - code of the switched-MIM bank, about 27 fF differential a step
       (extracted)
   * - QCODE5 to QCODE0
     - input
     - Q-enhancement DAC code, about 145 uA of cell current per side a step at
       tt, rising with temperature as the onset current does
   * - COILTC1, COILTC0
     - input, static
     - temperature slope of the DAC reference, chosen for the coil
       (section 5). 0 for a coil of flat Q, the specification's
   * - TEST
     - input
     - enables the peak detector and the comparator, which draw no current
       while it is low
   * - KICK
     - input
     - a rising edge rings the tank with a single pulse of about 0.25 ns
   * - HOLD_RST
     - input
     - resets the hold capacitors of the peak detector
   * - CMP_CLK
     - input
     - comparator clock, FLAG is valid within 2 ns of its rising edge
   * - FLAG
     - output
     - high when the tank oscillates

3. Electrical characteristics
=============================

Every whole-resonator figure is simulated with the extractions of the drawn
gm stage, core and buffer (capacitance only, parallel fingers merged into one
device each), plus the part of the followers' p-well junction that the
extraction leaves out in the core and the buffer. The view "extracted RF path"
marks these figures. What is not drawn yet is estimated: the routing between
the blocks, to the coil and to the pads (capacitance and lead resistance in the
top level), and the bias, DAC, detector and comparator, which are simulated
from their schematics. "Schematic" marks the figures of the bias and DAC alone,
"RTL" the sequencer's Icarus testbenches, "hardened sequencer" its routed flow
and "model" the behavioural model.

Every testbench drives the input from a 100 ohm differential source, loads the
output with 100 ohm differential and puts 20 mV of 100 MHz ripple on VDD. Each
corner is measured at the back-off code that its own search finds. Because the
search may be off by one LSB, the figure is the worst over the back-off codes
that onset-1, onset and onset+1 give.

.. include:: characteristics.rst

4. Output load
==============

The part is tuned and signed off into 100 ohm differential between OUTP and
OUTN, and the figures of section 3 hold for that load. The source-follower
buffer is not unilateral, so the load reaches back into the tank and moves its
centre frequency and Q. At tt and the back-off code the buffer's differential
output impedance at 1950 MHz is 27.0 + j76.5 ohm. It is taken with an AC
current into the output pins, the load removed and the input quiet.

The table below gives the response and the tank at tt for four loads, each at
the tuning and back-off codes (12 and 15) that the search finds into 100 ohm.
The net conductance is that of the tank at its zero-susceptance frequency f0,
and the gain of the open output is its open-circuit voltage gain.

.. list-table::
   :header-rows: 1
   :widths: 32 17 13 19 19

   * - Load between OUTP and OUTN
     - Peak frequency (MHz)
     - Loaded Q
     - Gain at 1950 MHz (dB)
     - Net conductance at f0 (mS)
   * - 100 ohm
     - 1946.3
     - 21.6
     - 14.03
     - 1.27
   * - 200 ohm
     - 1955.9
     - 24.2
     - 15.88
     - 1.13
   * - Open
     - 1967.7
     - 28.8
     - 17.42
     - 0.95
   * - 100 ohm with 0.5 pF across it
     - 1940.1
     - 27.5
     - 15.68
     - 1.00

A lighter load lowers the tank loss, which raises the Q and moves the peak up.
With the output open the Q rises by 33 % and the peak lies 17.7 MHz above
1950 MHz, beyond the specification's limit on the peak offset (section 3). The
capacitance moves the peak down and raises the Q as well.

None of these loads makes the tank oscillate at the back-off code. The net
conductance at f0 stays positive with every load at the back-off codes that
onset-1, onset and onset+1 give, and its least value over them is 0.83 mS, with
the output open.

The figures come from the ``load`` testbench of ``benches/crossings.toml`` on
the extracted RF path, run on commit 7e839ce with
``signoff sim benches/crossings.toml load --corner tt --samples 0 -j 1``.

5. Temperature, supply and coil
===============================

The cell's onset current rises with temperature faster than absolute
temperature, and almost equally at every process corner (at tt the DAC current
at onset was 138.7, 184.0 and 233.2 uA at -40, 27 and 85 C with a constant
reference). qtank_bias makes the DAC reference on the chip with the same law.
The reference is the current of a cascoded PTAT loop, whose devices run near
weak inversion, less about 2 uA taken off through a poly resistor (R2), and it
uses nothing of IREF. The loop resistor (RP) sets the DAC's scale, 21.6 uA of
reference and 5.49 uA a DAC step at 27 C typical, and the loop and R2 set its law,
0.775 of the 27 C value at -40 C and 1.194 at 85 C at tt. The loop's branches
and outputs are cascoded, so the reference moves 0.27 to 0.38 % from 1.71 to
1.89 V at the four corners (``startup`` testbench). The onset code therefore
holds still over temperature and supply at each process corner, and a code
found once, at production test or at power-up, holds from -40 to 85 C and over
the supply range. The search still runs at every power-up.

The drift testbenches search at one condition with the process of a corner,
then run that condition's tuning code and its three back-off codes (from
onset-1, onset and onset+1) at the other condition. The temperature steps run
-40 C against 85 C at the corner's supply, and the supply steps 1.71 V against
1.89 V at the corner's temperature. The figures below are the worst over the
three back-off codes, from the CI run of commit 7e839ce on the extracted RF
path.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt (1.80 V, 27 C)
     - ss (1.71 V, 85 C)
     - ss_cold (1.71 V, -40 C)
     - ff (1.89 V, -40 C)
   * - Onset code at -40 C and at 85 C
     - 30, 31
     - 36, 34
     -
     - 25, 26
   * - Searched at -40 C, run at 85 C: loaded Q
     - 21.7 to 23.7
     - 23.7 to 25.7
     -
     - 19.4 to 21.5
   * - Searched at 85 C, run at -40 C: loaded Q
     - 20.1 to 22.0
     - 20.2 to 21.8
     -
     - 21.6 to 24.1
   * - Least gain and rejection over both ways (dB)
     - 12.82, 10.55
     - 13.34, 10.11
     -
     - 11.01, 10.54
   * - Onset code at 1.71 V and at 1.89 V
     - 31, 29
     - 34, 33
     - 36, 34
     - 26, 25
   * - Searched at 1.71 V, run at 1.89 V: loaded Q
     - 22.1 to 24.3
     - 24.2 to 26.5
     - 22.0 to 23.8
     - 21.6 to 24.1
   * - Searched at 1.89 V, run at 1.71 V: loaded Q
     - 19.3 to 21.0
     - 21.3 to 23.1
     - 19.5 to 20.9
     - 18.1 to 20.0
   * - Least gain and rejection over both ways (dB)
     - 12.69, 10.36
     - 12.61, 10.79
     - 14.01, 10.44
     - 14.25, 9.86

The thinnest figure is the supply step at ff: codes found at 1.89 V and run at
1.71 V give a loaded Q of 18.13, against the row's least of 18.

The bench reference IREF feeds only the gm stage, the buffer and the
detector. Its tolerance of ±5 % moves the supply current at tt to 19.90 mA
(``current`` testbench with 52.5 uA), and its temperature coefficient moves
the tank's loading a little. With IREF = 50 uA (1 + tc (T - 27 C)), the drift
testbench gives a loaded Q of 19.7 to 25.4 and at least 9.86 dB of rejection both
ways at tt, ss and ff for tc = -1.5e-3/K and +3.3e-3/K (``irefdrift``
testbench, same CI run).

The loop resistor spreads by 14 % from one passive corner to another, and
every onset code moves with it, from 25 at ff to 36 at ss_cold at the
corners, all inside the sequencer's window of codes 12 to 56.

Every row is judged with the specification's coil, Q 8 at 1950 MHz at every
temperature. A coil's Q has a tolerance, and a coil drawn in the top metal loses
Q as it warms. The cell's most negative conductance over the DAC codes is at
least 1.15 times the whole tank loss at every corner and crossing (1.28 at ss
is the least at the corners). The least coil Q at 85 C is listed below. The
first column keeps onset-1 and onset+1 at least four codes inside the window,
and the second lets any code reach onset.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner (85 C)
     - Onset, Q 8 and Q 7.27
     - Least coil Q, window kept
     - Least coil Q, any onset
   * - ss, 1.71 V
     - 34, 41
     - 6.56
     - 6.06
   * - ss, 1.71 V, low passives
     - 27, 34
     - 6.35
     - 6.15
   * - ff, 1.71 V, low passives
     - 27, 33
     - 6.15
     - 5.88

Every onset therefore stays inside the window down to a coil Q of 6.56 at 85 C
(``make coilmargin`` at commit 7e839ce, the ``coilmargin`` testbench on the
extracted RF path, coil loss in steps of 0.01; the runs at ss and at ss with
low passives were repeated alone after the kernel stopped them for want of
memory beside other runs).

A coil whose series loss follows the kit's top-metal coefficient (3.5e-3/K,
Q 8 at 27 C, 10.5 at -40 C and 6.66 at 85 C) needs a steeper reference,
because its loss rises with temperature on top of the cell's own law. The
two static pins COILTC1 and COILTC0 select that slope. Each step adds loop
current into the reference's summing node and takes an equal VBE/R current
off it at 27 C typical, so the value at 27 C stays and the slope grows. The
table gives the coil each select suits, found with the drift testbench at tt
(CI run of commit 7e839ce for COILTC = 0 and 2, ``make coilmargin`` at commit
7e839ce for 1 and 3, and ``signoff sim`` of the drift testbench at that commit
with ``--at coil_tc=6e-3``).

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - COILTC
     - Coil series loss
     - Drift testbench at tt, -40 C against 85 C
   * - 0
     - flat (the specification's coil)
     - onsets 30 and 31, loaded Q 20.1 to 23.7
   * - 1
     - 1.75e-3/K
     - onsets 32 and 33, loaded Q 21.4 to 23.7
   * - 2
     - 3.5e-3/K, the kit's top metal
     - onsets 36 and 36, loaded Q 22.6 to 25.5
   * - 3
     - about 6e-3/K
     - onsets 41 and 43, loaded Q 20.8 to 30.4 (46 and 40, Q 23.1 to 32.9,
       with 5.25e-3/K)

COILTC = 3, the step beyond the top metal, holds the onset within two codes
for a coil of 6e-3/K but lets the loaded Q reach 30.4, over the 30 that the
drift rows hold; no row judges it, and the rows judge COILTC = 0 and 2 only.

With the top-metal coil and COILTC = 2 the ``coildrift`` testbench runs
-40 C against 85 C at tt, ss and ff in CI, and every coil drift row is met
(CI run of commit 7e839ce).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, top-metal coil, COILTC = 2
     - tt (1.80 V)
     - ss (1.71 V)
     - ff (1.89 V)
   * - Onset code at -40 C and at 85 C
     - 36, 36
     - 44, 39
     - 29, 30
   * - Searched at -40 C, run at 85 C: loaded Q
     - 22.6 to 24.7
     - 25.2 to 27.2
     - 20.0 to 22.1
   * - Searched at 85 C, run at -40 C: loaded Q
     - 23.7 to 25.5
     - 21.3 to 22.5
     - 25.6 to 28.1
   * - Least gain and rejection over both ways (dB)
     - 13.28, 11.56
     - 13.93, 10.52
     - 11.57, 10.50

The needed slope depends on the corner as well as on the coil. Each bank unit
that is switched in adds its switch's loss, which rises with temperature, so
ff, at tuning code 21, needs more slope than ss at code 4, and the passive
corner moves it too. With the bank's low-Vt switches one select holds the
onset from 44 to 39 at ss and from 29 to 30 at ff, and ff keeps 1.87 of loaded
Q below 30 (design failures note, sections 28 and 35). The select's law is
close to linear in temperature while the coil's need is not, so the onset at
27 C lies about 17 % below that at either end (30 against 36 and 36 at tt). A
code latched at 27 C therefore holds for a step of 40 K either way (loaded Q
19.1 to 26.0 from 27 to 67 C, 21.4 to 23.6 from -13 to 27 C), and one latched
at either end holds at the other, but a code latched at 27 C and run at 85 C
gives a loaded Q of 17.6, and one latched at 85 C and run at 27 C 31.7
(``make coilmargin`` and ``signoff sim`` of the drift testbench with
``--at drift_hot=85`` at commit 7e839ce, tt).

A wrong select makes a latched code fail. The flat coil with COILTC = 2 gives
onsets of 53 at -40 C and 25 at 85 C, so a code searched cold and run hot
oscillates (net conductance -0.20 mS) and one searched hot and run cold gives
a loaded Q of 11.1 and 6.3 dB of rejection. The top-metal coil with
COILTC = 0 gives onsets of 21 and 45, with the same two failures the other way
round (-0.24 mS searched hot and run cold; Q 10.6 and 6.2 dB searched cold and
run hot; ``make coilmargin`` at commit 7e839ce). The search at power-up still finds the right code for the
temperature it runs at, whatever the select.

6. Test mode
============

The search runs on the 50 MHz reference clock (20 ns a cycle) with the input
quiet. It is started by a rising edge of ``test_en`` and consists of seven
trials: code 0 first, then one successive-approximation step for each bit from
the MSB. TEST is asserted for the whole search. Each trial runs through the
phases below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 12 10 10 28

   * - Phase
     - Cycles
     - QCODE
     - HOLD_RST
     - KICK
     - CMP_CLK
     - Purpose
   * - Quench
     - 2
     - 0
     - 1
     - 0
     - 0
     - the previous trial's oscillation dies
   * - Settle
     - 4
     - trial code
     - 1
     - 0
     - 0
     - bias settles at the trial code
   * - Kick
     - 1
     - trial code
     - 0
     - 1
     - 0
     - rings the tank
   * - Listen
     - 24
     - trial code
     - 0
     - 0
     - 0
     - an oscillation grows above the detector threshold
   * - Strobe
     - 1
     - trial code
     - 0
     - 0
     - 1
     - the comparator decides
   * - Sample
     - 1
     - trial code
     - 0
     - 0
     - 0
     - FLAG is taken at the end of the cycle

A trial therefore takes 33 cycles (660 ns), and the search 231 cycles
(4.62 us). A trial that trips clears its bit, and one that stays quiet keeps
it. The onset is one above the highest quiet code, and the latched code is
onset - floor(onset * 16 / 32). At the end of the search DONE is asserted and
the latched code is driven on QCODE until the next search.

ERROR is asserted and code 0 is latched when the tank trips at code 0, when no
code trips, when the onset lies outside codes 12 to 56, or when the back-off
step is zero. The onset is held in 7 bits, so a search without a trip reads 64
and never wraps to 0. After reset the code is 0, and a search aborted by
``test_en`` falling keeps the code latched before it. The DAC's reference
follows the temperature law of the onset current, so a latched code holds over
the temperature range (section 5). The search still runs at every power-up.

The sequencer's parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Parameter
     - Value
     - Meaning
   * - BACKOFF
     - 16
     - back-off step in 32nds of the onset code
   * - QUENCH_CYCLES
     - 2
     - cycles at code 0 with HOLD_RST asserted
   * - SETTLE_CYCLES
     - 4
     - cycles at the trial code with HOLD_RST asserted
   * - WAIT_CYCLES
     - 24
     - listen cycles between the kick and the strobe
   * - WINDOW_LOW, WINDOW_HIGH
     - 12, 56
     - lowest and highest onset accepted

The ports of ``qtank_seq`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 50 MHz reference clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - test_en
     - input
     - a rising edge starts a search, and falling aborts it
   * - flag
     - input
     - from FLAG
   * - qcode[5:0]
     - output
     - to QCODE5 to QCODE0
   * - test, kick, hold_rst, cmp_clk
     - output
     - to TEST, KICK, HOLD_RST and CMP_CLK
   * - done
     - output
     - the last search has finished
   * - error
     - output
     - the last search failed and code 0 is latched
   * - onset[6:0]
     - output
     - onset code of the last search, 64 when nothing tripped

Every output is a flip-flop, so QCODE, KICK and CMP_CLK never glitch.

7. Behavioural model
====================

``model/qtank.va`` is a Verilog-A model of the whole resonator between its
input and output pins, compiled with OpenVAF and loaded into ngspice as an OSDI
device (``N`` element, ``.model`` of type ``qtank``). The differential tank
voltage v is one internal node. The input stage injects gm times the input
voltage into it. The tank is the coil (L with its series loss r) in parallel
with the capacitance of the fixed MIM and the bank, the parallel loss of the
fixed part and of each bank bit, and the cell. The cell's conductance is a
polynomial in the DAC code. The buffer is an open-circuit gain behind an output
resistance into the load.

The gm stage, the cell and the buffer each compress. A stage's fundamental
falls as 1 - k A\ :sup:`2` with the peak amplitude A at its own input (the
input pins for the gm stage, the tank for the cell and the buffer), because the
stage passes its input u as u / (1 + 4/3 k u\ :sup:`2`). For a sine of peak A
that term keeps exactly 2 / (s (1 + s)) of the fundamental, with
s = sqrt(1 + 4/3 k A\ :sup:`2`).

The ``model`` testbench fits every parameter at each corner from block
simulations, then runs the model at the corner's own tuning and back-off codes
and prints its gain error at 1950 MHz against the transistors. It also sweeps
the input power at the nominal back-off code through the model and through the
transistors, with the sweep of the ``compression`` testbench, and prints both
output 1 dB compression points and their difference. The parameters and the
simulations they come from are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Parameter
     - Meaning
     - Source
   * - tune, qcode
     - tuning and DAC codes, as on the pins
     - the corner's own search
   * - gm, g_in, c_in
     - transconductance into the tank, differential input admittance
     - gm stage with its bias, tank pins held at VDD
   * - l, r_coil
     - coil inductance and series loss, leads included
     - tank admittance from 1.7 to 2.3 GHz at DAC code 0
   * - c_fixed, c_bit0 to c_bit4
     - fixed and bank capacitance, one weight a bit
     - zero-susceptance frequency at every tuning code, DAC code 0
   * - g_par, g_bit0 to g_bit4
     - parallel loss of the fixed part and of each bank bit
     - tank conductance at every tuning code's own resonance, less the coil's
   * - g1 to g5, c1 to c3
     - cell conductance and capacitance against qcode / 63
     - tank admittance at 1950 MHz at every DAC code
   * - k_large
     - fall of the cell conductance per V\ :sup:`2` of peak swing
     - driven transients at 20 mV and 300 mV of tank swing
   * - a_open, r_out
     - buffer gain and output resistance
     - buffer with its bias, 100 ohm and open load
   * - k_gm
     - fall of gm per V\ :sup:`2` of peak input voltage
     - gm stage transients at 1950 MHz, tank pins held at VDD, at the inputs
       that give 20, 150 and 300 mV of tank swing in small signal
   * - k_buffer
     - fall of the buffer gain per V\ :sup:`2` of peak tank swing
     - buffer transients at 1950 MHz into 100 ohm at 20, 150 and 300 mV

k_gm and k_buffer are fitted by least squares to each gain relative to the one
at the smallest amplitude, through the exact fundamental of the model's term,
so the model meets the block's fall near the 1 dB swing and not only at small
signal.

The fitted values at each corner's own codes are listed below, from the
``model`` testbench of the CI run of commit 7e839ce, with the gain error that
the model_agreement row judges.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - Tuning code, back-off code
     - 12, 15
     - 4, 17
     - 5, 18
     - 22, 13
   * - gm (mS)
     - 8.29
     - 7.16
     - 8.81
     - 10.45
   * - l (nH), r_coil (ohm)
     - 3.009, 4.65
     - 3.004, 4.73
     - 3.002, 4.80
     - 3.009, 4.68
   * - c_fixed (pF), c_bit0 (fF)
     - 1.933, 19.8
     - 2.097, 23.4
     - 2.090, 23.5
     - 1.768, 16.6
   * - Cell conductance at the back-off code (mS)
     - 2.50
     - 2.51
     - 2.34
     - 2.44
   * - Buffer gain into 100 ohm (dB), r_out (ohm)
     - -2.33, 23.5
     - -2.42, 26.8
     - -1.99, 21.0
     - -2.10, 18.4
   * - Gain at 1950 MHz, model and transistors (dB)
     - 14.04, 14.03
     - 13.32, 13.30
     - 14.60, 14.63
     - 16.10, 16.11
   * - Gain error (dB)
     - 0.004
     - 0.019
     - 0.028
     - 0.004

The model's compression is listed below from the same run. The transistor
figures are those of the extracted RF path at the nominal back-off code. The
model_compression row limits the error to 1 dB.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - Back-off code
     - 15
     - 17
     - 18
     - 13
   * - k_large (1/V\ :sup:`2`)
     - 0.36
     - 0.28
     - 0.54
     - 0.54
   * - k_gm (1/V\ :sup:`2`)
     - 4.36
     - 3.60
     - 5.01
     - 6.73
   * - k_buffer (1/V\ :sup:`2`)
     - 0.089
     - 0.110
     - 0.085
     - 0.076
   * - Output 1 dB compression, model (dBm)
     - -3.94
     - -3.78
     - -4.57
     - -4.65
   * - Output 1 dB compression, extracted RF path (dBm)
     - -4.48
     - -4.16
     - -5.13
     - -5.03
   * - Error (dB)
     - 0.54
     - 0.38
     - 0.56
     - 0.38

The bank and loss fits are set to be exact at the chosen tuning code, so the
model's error grows away from it. ``make model`` carries the model over all 32
tuning codes and all 64 DAC codes at each corner, finds where its own ring test
says the tank oscillates, and compares six code pairs that no testbench
visits with transistor runs.

The sweep's results are listed below (``make model``'s sweep at commit
7e839ce, run with ``-j 2``). The errors are the largest over the code pairs of a
corner, six where none falls on the chosen tuning code, and the model's onset
comes from its own ring test after a kick.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - Code pairs compared
     - 6
     - 6
     - 6
     - 5
   * - Peak frequency error (MHz)
     - 7.1
     - 5.8
     - 6.7
     - 4.9
   * - Peak gain error (dB)
     - 0.29
     - 0.20
     - 0.14
     - 0.75
   * - Loaded Q error
     - 5.1 %
     - 2.3 %
     - 2.8 %
     - 5.4 %
   * - Onset at the chosen tuning code, model and transistors
     - 30, 30
     - 34, 34
     - 36, 36
     - 26, 25
   * - Model onset over the tuning codes
     - 22 to 49
     - 29 to none
     - 31 to none
     - 17 to 30

"None" means that no DAC code reaches onset at tuning codes 20 and up at ss
and 28 and up at ss_cold, where the model's centre frequency lies at 1780 MHz
or below.

The model leaves out noise, the supply and its ripple, common-mode behaviour,
the test-mode blocks (detector, comparator and kick) and the sequencer. Its
card is fitted at each corner's own temperature with COILTC at 0 and has no
temperature law, so the coil select is not modelled. The
cell's conductance is taken at 1950 MHz, and the three large-signal
coefficients at the back-off code with one tone at 1950 MHz, and all are used at
every frequency and code. The gm stage is fitted with its tank pins held at
VDD, so the swing of its drains is left out of k_gm.

8. Typical curves
=================

The curves are generated files, written by ``doc/plots.py`` from the run
folders of the testbenches and of the model sweep.

.. figure:: response.png

   Gain from the input pins into 100 ohm at each corner's back-off code,
   extracted RF path, from the steps of ``make plots`` at commit 7e839ce.

.. figure:: conductance.png

   Net tank conductance at f0 against QCODE in the core testbench at every
   corner, extracted RF path, from the steps of ``make plots`` at commit
   7e839ce.

.. figure:: compression.png

   Output against input power at the corner with the lowest compression point
   and its nominal back-off code, with the 1 dB point marked, extracted RF
   path, from the steps of ``make plots`` at commit 7e839ce.

.. figure:: tuning.png

   Centre frequency of the behavioural model against TUNE at every corner,
   at the back-off code, from the model sweep of ``make model`` at commit
   7e839ce.

.. figure:: layout.png

   The drawn core, gm stage and buffer with their areas, from ``make layout``
   (``layout/plot_layout.py``).

9. Layout
=========

Three blocks are drawn, each by a short Magic script from the kit's device
generators (``layout/qtank_core.tcl``, ``layout/qtank_gm.tcl`` and
``layout/qtank_buffer.tcl``, with the drawing procedures they share in
``layout/draw.tcl``). ``make layout`` writes each block's GDS and LEF, checks
DRC in the kit's KLayout deck and in Magic, LVS against the schematic and the
LEF, and renders the picture of section 8. The table gives each block's size
and the metal of its pins, as its LEF has them.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Block
     - Size (um), area
     - Pins
   * - qtank_core
     - 193.7 x 286.6, 55 507 um\ :sup:`2`
     - TP and TN in met4 at the sides, QBIAS and TUNE4 to TUNE0 in met3, VDD
       and VSS in met2 on both edges
   * - qtank_gm
     - 110.0 x 64.8, 7 121 um\ :sup:`2`
     - TP and TN in met4 on the top edge, INP and INN in met4 on the bottom
       edge, NBIAS in met3, VDD and VSS in met2
   * - qtank_buffer
     - 204.4 x 80.7, 16 488 um\ :sup:`2`
     - TP and TN in met4 on the top edge, OUTP and OUTN in met4 on the bottom
       edge, NBIAS in met3, VDD and VSS in met2

Each block is matched as its function needs. In the core the four follower
halves lie ABBA in isolated p-wells with the body on the source, C1 is split
into mirrored arrays and C3 into two halves, one plate each way, so that S1
and S2 see the same bottom plate, the sinks and cascodes are common-centroid,
and the bank's units form a common-centroid array with dummies, each bit
switched differentially by a low-Vt device whose on-resistance is small
enough that the onset law holds at the high tuning codes of ff. In the gm stage
the input pair is one row of 58 fingers, a dummy at each end and the finger
pairs around each drain in the order M1 M2 M2 M1, with a gate bus above and
below the row, so both gates see the same wiring, and the cascodes at the row's
ends. In the buffer the four followers lie M1A M2A M2B M1B in one deep n-well,
each in its own p-well with the body on the source, the sinks form a
cross-coupled quad in two rows and the cascodes lie MC1 MC2 MC2 MC1. TP and TN
leave each block on equal lengths of the same width, and so do OUTP and OUTN.
The drawn blocks add about 7 fF (gm stage) and 50 fF (buffer) to each tank
pin, and the core's fixed MIM is 2 by 2 um to give that back to the tuning
range.
