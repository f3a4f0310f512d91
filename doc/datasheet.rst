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
current DAC. The DAC code is found on the chip in test mode. An on-chip
sequencer kicks the tank, a peak detector and a StrongARM comparator report
whether it oscillates, and a successive-approximation search finds the onset
code. A fixed back-off from the onset then gives the code for normal operation.

The negative-resistance cell and the tuning bank form the drawn core
(qtank_core). The other blocks are schematics in the top level ``ikat_qtank``,
and the sequencer (qtank_seq) is SystemVerilog. The block diagram shows how they
are connected.

::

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
     - 50 uA reference current into the bias mirror
   * - TUNE4 to TUNE0
     - input
     - code of the switched-MIM bank, about 27 fF differential a step
       (extracted)
   * - QCODE5 to QCODE0
     - input
     - Q-enhancement DAC code, about 145 uA of cell current per side a step at
       tt, rising with temperature as the onset current does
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

Every whole-resonator figure is simulated with the extraction of the drawn
core (capacitance only, parallel fingers merged into one device each), plus the
part of the followers' p-well junction that the extraction leaves out. The other blocks are
simulated from their schematics with estimated routing in the top level. The
view "extracted core" marks these figures, "RTL" the sequencer's Icarus
testbenches, "hardened sequencer" its routed flow and "model" the behavioural
model.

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
output impedance at 1950 MHz is 29.5 + j74.7 ohm. It is taken with an AC
current into the output pins, the load removed and the input quiet.

The table below gives the response and the tank at tt for four loads, each at
the tuning and back-off codes (12 and 14) that the search finds into 100 ohm.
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
     - 1946.4
     - 22.3
     - 14.38
     - 1.23
   * - 200 ohm
     - 1955.4
     - 25.0
     - 16.23
     - 1.09
   * - Open
     - 1966.5
     - 29.7
     - 17.84
     - 0.92
   * - 100 ohm with 0.5 pF across it
     - 1940.4
     - 28.2
     - 15.95
     - 0.98

A lighter load lowers the tank loss, which raises the Q and moves the peak up.
With the output open the Q rises by 33 % and the peak lies 16.5 MHz above
1950 MHz, beyond the specification's limit on the peak offset (section 3). The
capacitance moves the peak down and raises the Q as well.

None of these loads makes the tank oscillate at the back-off code. The net
conductance at f0 stays positive with every load at the back-off codes that
onset-1, onset and onset+1 give, and its least value over them is 0.80 mS, with
the output open.

The figures come from the ``load`` testbench of ``benches/crossings.toml`` on
the extracted core, run on commit dcadef9 with
``signoff sim benches/crossings.toml load --corner tt --samples 0 -j 1``.

5. Temperature and coil
=======================

The cell's onset current rises with temperature faster than absolute
temperature, and almost equally at every process corner. With a constant DAC
reference the DAC current at onset was 138.7, 184.0 and 233.2 uA at -40, 27 and
85 C at tt, and the onset code moved from 22 to 36 over the range. qtank_bias
now gives the DAC reference the same law: a PTAT current from a self-biased
loop, less a fixed share of the bench reference. The onset code therefore holds
still over temperature at each process corner, and a code found once, at
production test or at power-up, holds from -40 to 85 C. The search still runs
at every power-up.

The drift testbench searches at -40 C and at 85 C with the process and supply
of a corner, then runs each end's tuning code and its three back-off codes
(from onset-1, onset and onset+1) at the other end. Its figures are listed
below, worst over the three back-off codes, from the CI run of commit dcadef9
on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt (1.80 V)
     - ss (1.71 V)
     - ff (1.89 V)
   * - Onset code at -40 C and at 85 C
     - 28, 28
     - 33, 33
     - 22, 23
   * - Searched at -40 C, run at 85 C: loaded Q
     - 22.2 to 24.5
     - 22.6 to 24.6
     - 20.3 to 22.8
   * - Searched at -40 C, run at 85 C: gain, rejection (dB)
     - 13.11, 11.48
     - 13.26, 11.41
     - 11.54, 10.82
   * - Searched at 85 C, run at -40 C: loaded Q
     - 21.0 to 23.1
     - 20.0 to 21.6
     - 21.8 to 24.9
   * - Searched at 85 C, run at -40 C: gain, rejection (dB)
     - 15.37, 10.88
     - 14.48, 10.24
     - 16.14, 10.64
   * - Least net conductance at f0 (mS)
     - 1.12
     - 1.11
     - 1.10

A latched code therefore tolerates the whole temperature step of 125 K, from
-40 to 85 C or back, with the loaded Q inside 18 to 30 and the rejection at
least 10.2 dB. The whole circuit with its sequencer gives the same result
(``make sequence`` at commit 9b90c3f, ss at 1.71 V, extracted core): searched at 85 C (onset
33, searched 33, latched code 17) and run at -40 C it gives Q 21.6 and
10.82 dB of rejection, and searched at -40 C (onset 33, searched 34, latched
code 17) and run at 85 C it gives Q 24.6 and 12.07 dB.

The poly resistor of the PTAT loop spreads from one process corner to another
by 14 %, and the fixed share taken off makes that about 20 % of the DAC
reference. Every onset code moves with it, from 22 at ff to 33 at ss and 23 to
36 over the crossing corners, all inside the sequencer's window of codes 12
to 56.

Every row is judged with the specification's coil, Q 8 at 1950 MHz at every
temperature. A coil's Q has a tolerance, and a coil drawn in the top metal loses
Q as it warms. The cell's most negative conductance over the DAC codes is at
least 1.15 times the whole tank loss at every corner and crossing (1.31 at ss
is the least at the corners), and 1.18 to 1.21 times with 10 % more coil loss
at the hot corners, where the onsets lie at codes 27 to 39 and the search
stays within 1 LSB. The least coil Q at 85 C is listed below. The first column
keeps onset-1 and onset+1 at least four codes inside the window, and the
second lets any code reach onset.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner (85 C)
     - Onset, Q 8 and Q 7.27
     - Least coil Q, window kept
     - Least coil Q, any onset
   * - ss, 1.71 V
     - 33, 39
     - 6.45
     - 5.97
   * - ss, 1.71 V, low passives
     - 23, 27
     - 6.11
     - 6.06
   * - ff, 1.71 V, low passives
     - 25, 30
     - 6.06
     - 5.88

Every onset therefore stays inside the window down to a coil Q of 6.45 at 85 C
(``make coilmargin`` at commit dcadef9, the ``coilmargin`` testbench on the
extracted core, coil loss in steps of 0.01).

A coil whose series loss follows the kit's top-metal coefficient (3.5e-3/K,
Q 8 at 27 C, 10.5 at -40 C and 6.66 at 85 C) moves the onset with temperature,
because the DAC reference follows the cell and not the coil. The onset code is
19 at -40 C and 41 at 85 C at tt, 23 and 47 at ss, and 15 and 34 at ff, all
found by the search. A code latched at one end no longer holds at the other.
Searched at -40 C and run at 85 C the loaded Q falls to 9.9 to 11.7 and the
rejection to 5.9 to 6.3 dB, and searched at 85 C and run at -40 C the tank
oscillates (net conductance -0.16 to -0.45 mS). With such a coil a latched code
tolerates a step of 15 K about 27 C at tt: from 27 to 42 C and back the loaded
Q stays within 19.5 to 27.5, and from 12 to 27 C and back within 18.4 to 29.2,
with at least 10.0 dB of rejection. The search must then run again after a
larger temperature change (``make coilmargin`` at commit dcadef9, the
``drift`` testbench on the extracted core at the corners named ``*_metal_coil``).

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
``model`` testbench of the CI run of commit dcadef9, with the gain error that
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
     - 12, 14
     - 4, 17
     - 4, 17
     - 22, 11
   * - gm (mS)
     - 8.39
     - 7.31
     - 9.02
     - 10.28
   * - l (nH), r_coil (ohm)
     - 3.004, 4.72
     - 2.996, 4.83
     - 2.993, 4.92
     - 3.005, 4.75
   * - c_fixed (pF), c_bit0 (fF)
     - 1.935, 19.7
     - 2.107, 23.2
     - 2.097, 23.4
     - 1.766, 16.6
   * - Cell conductance at the back-off code (mS)
     - 2.48
     - 2.50
     - 2.27
     - 2.39
   * - Buffer gain into 100 ohm (dB), r_out (ohm)
     - -2.37, 23.7
     - -2.46, 26.8
     - -2.02, 21.1
     - -2.13, 18.7
   * - Gain at 1950 MHz, model and transistors (dB)
     - 14.40, 14.38
     - 14.01, 14.00
     - 15.13, 15.14
     - 16.06, 16.04
   * - Gain error (dB)
     - 0.023
     - 0.012
     - 0.007
     - 0.021

The model's compression is listed below from the same run. The transistor
figures are those of the extracted core at the nominal back-off code. The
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
     - 14
     - 17
     - 17
     - 11
   * - k_large (1/V\ :sup:`2`)
     - 0.36
     - 0.27
     - 0.55
     - 0.55
   * - k_gm (1/V\ :sup:`2`)
     - 4.52
     - 3.82
     - 5.24
     - 6.47
   * - k_buffer (1/V\ :sup:`2`)
     - 0.095
     - 0.120
     - 0.094
     - 0.079
   * - Output 1 dB compression, model (dBm)
     - -4.07
     - -3.81
     - -4.76
     - -4.72
   * - Output 1 dB compression, extracted core (dBm)
     - -4.66
     - -4.31
     - -5.09
     - -5.06
   * - Error (dB)
     - 0.59
     - 0.50
     - 0.33
     - 0.34

The bank and loss fits are set to be exact at the chosen tuning code, so the
model's error grows away from it. ``make model`` carries the model over all 32
tuning codes and all 64 DAC codes at each corner, finds where its own ring test
says the tank oscillates, and compares six code pairs that no testbench
visits with transistor runs.

The sweep's results are listed below (``make model`` at commit dcadef9, run
by ``make plots``). The errors are the largest over the code pairs of a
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
     - 6.9
     - 5.5
     - 5.3
     - 5.1
   * - Peak gain error (dB)
     - 0.30
     - 0.22
     - 0.16
     - 0.57
   * - Loaded Q error
     - 5.1 %
     - 2.2 %
     - 2.1 %
     - 4.5 %
   * - Onset at the chosen tuning code, model and transistors
     - 28, 28
     - 33, 33
     - 33, 33
     - 22, 22
   * - Model onset over the tuning codes
     - 20 to 45
     - 28 to none
     - 30 to none
     - 14 to 25

"None" means that no DAC code reaches onset at tuning codes 21 and up at ss
and 28 and up at ss_cold, where the model's centre frequency lies at 1770 MHz
or below.

The model leaves out noise, the supply and its ripple, common-mode behaviour,
the test-mode blocks (detector, comparator and kick) and the sequencer. The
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
   extracted core, from ``make plots`` at commit dcadef9.

.. figure:: conductance.png

   Net tank conductance at f0 against QCODE in the core testbench at every
   corner, extracted core, from ``make plots`` at commit dcadef9.

.. figure:: compression.png

   Output against input power at the corner with the lowest compression point
   and its nominal back-off code, with the 1 dB point marked, extracted core,
   from ``make plots`` at commit dcadef9.

.. figure:: tuning.png

   Centre frequency of the behavioural model against TUNE at every corner,
   at the back-off code, from the model sweep of ``make plots`` with the
   commit dcadef9.

.. figure:: core_layout.png

   The drawn core (negative-resistance cell and tuning bank), from
   ``make layout`` (``layout/plot_core.py``).
