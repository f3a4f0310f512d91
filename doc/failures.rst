.. ==========================================================================
.. failures.rst          design failures, causes and fixes
.. ==========================================================================

==========================
ikat-qtank design failures
==========================

Each note gives what failed, its cause and the fix. Figures name the run that
gave them and say whether the core was the schematic or its extraction. Runs at
one corner are tt unless named.

1. Cell conductance too low with ideal sinks removed
====================================================

In an AC run of the tank with its blocks, the first cell (W = 160 um per side,
ideal current sinks replaced by a cascoded mirror) gave 2.9 mS of negative conductance at 4 mA per side in the tank, against
4.1 mS with ideal sinks. The cascode gate at 1.0 V left the L = 0.5 um mirror
in triode, so only 2.9 mA flowed. The cascode gate was raised to 1.2 V and the
mirror widened, and the follower was widened to 320 um, which then reached onset
at every corner.

2. Kit well diodes stall the operating point and the transient
===============================================================

The isolated p-well junctions were first drawn as the kit's
``model__parasitic__diode_pw2dn``, then ``diode_pw2nd_05v5``. With either, the
operating point failed at ff and -40 C (NaN on every node), and transients
stopped at their first steps with "timestep too small". The cause was traced to
the diodes alone: removing them cleared both. The well capacitance (about
0.25 pF per core source and 0.1 pF per buffer output) is now carried as a kit
MIM capacitor to VDD, an estimate in the same sense as a wire load, until the
core is drawn and extracted. The drawn core now carries the core's part. Magic
extracts the p-well over deep n-well as an area term of 120 aF/um2. Each
follower source has two islands of 180.5 um2 and 53.7 um perimeter (KLayout,
deep n-well less n-well, in the GDS of the present core), so the extraction
gives 43 fF a source against 131 fF for the kit junction at 0.9 V and tt. The
missing 88 fF is part of the merged extraction that every deck of the core
includes. ``layout/well_junction.py`` writes it there as one capacitor from
each source to VDD, from the islands it finds in the GDS and traces to their
source nets, the kit's ``diode_pw2dn`` card with the tt multipliers and the
area term of Magic's tech file, so it follows any change of the core's sizes.
Before that, each whole-resonator deck added a fixed 89 fF (64 fF for the
islands of 117.3 um2 of the core before the compression repair). The 88 fF
comes from ``make build/layout/qtank_core.merged.spice`` at commit 328b798.
Against commit f1f6180, ``signoff sim`` of the core bench at tt and ss moved
the peak offset by 0.11 MHz and each conductance by at most 0.4 uS
(0.06 %), and left the codes, the peak ratio and the DAC figures as they
were. The same bench with 89 fF written into the netlist gave the figures
of f1f6180 exactly. The buffer keeps its MIM estimate, scaled with
the follower width.

3. Code 0 leaves the cell without a bias
========================================

With no DAC current the follower sources and the sink cascodes float, and the
operating point failed. Each source now has a 20 kOhm kit poly resistor to VSS,
which keeps about 60 uA in each follower at code 0 and costs less than 0.1 % of
the cell conductance.

4. DAC reference without headroom
=================================

The first DAC used ``pfet_01v8`` with L = 2 um. Its threshold of 1.04 V put the
reference node at 0.26 V and the bias sink in triode, so the LSB came out at
1.9 uA instead of 5 uA. The DAC now uses ``pfet_01v8_lvt`` (0.6 V at 25 uA).

5. Tuning range too small for the corners
=========================================

With 18 fF bank steps the ss corner needed tuning code 1 and the ff corner code
32 of 31 (``signoff sim`` of ``response`` at ss and ff). The cap corners move the whole MIM
tank by 11.5 %. The bank unit was enlarged to 4.9 um (25 fF differential) and the
fixed MIM reduced, which gives codes 6 to 29.

6. Output compression misses -6 dBm
===================================

The output 1 dB compression point is set by the cell, whose conductance falls
as its gate-source swing approaches the overdrive. A wide follower runs at low
overdrive, while a narrow one cannot cancel the coil loss. Four sizings were
simulated (``compression`` and ``core`` benches at tt):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Follower width per side
     - C1, C3
     - Result at tt
   * - 1
     - 320 um
     - 4.9 pF, 2.4 pF
     - onset at code 39, output P1dB -11.9 dBm
   * - 2
     - 48 um
     - 4.9 pF, 0.93 pF
     - peak conductance 1.5 mS, no onset at any code
   * - 3
     - 96 um
     - 4.9 pF, 1.5 pF
     - peak conductance 3.1 mS near 1.9 GHz, no onset at 1950 MHz
   * - 4
     - 160 um
     - 4.9 pF, 2.4 pF
     - onset at code 36, output P1dB -10.9 dBm

Attempt 4 is the present design. A cell that keeps its conductance within
2.5 % at 0.19 V of gate swing needs about 0.3 V of overdrive at back-off, and at
that overdrive the follower reaches onset only near 96 um and 5 mA per side,
where its output conductance cancels much of the gain. The row stays open in
``signoff/pending`` with its best figure.

7. Noise analysis source name
=============================

``noise v(outp,outn) VIN`` stopped with "doAnalyses: not found" in the shared
library. Source names in the noise command must be lower case there.

8. Detector threshold below the planned 40 mV
=============================================

The plan sets the detector's trip point 40 mV above the replica. The detector
followers run in weak inversion at 2.5 uA, where a 60 mV tank swing raises SIG
by only 13 to 22 mV, so a 40 mV offset at SIG would need about 110 mV of tank
swing. The replica carries 10 fingers against the detector's 8 instead, which
puts REF 7 to 10 mV above the quiet SIG and the trip point at 36 to 49 mV of tank
amplitude per side over the corners (block testbench of qtank_peak). The kick
rings the tank by 9 to 12 mV per side, below that.

9. Output compression after the first cut
=========================================

The largesignal bench splits the compression into its causes. The first cut
put 0.49 of each tank node's swing across the follower's gate and source, and
its conductance rose 12.2 % at 156 mV of tank swing at ff and 190 mV at ss_cold
(buffer loss 3.6 and 4.5 dB), which is -12.7 and -11.9 dBm at the output.

A core-and-coil deck with an ideal 3.5 kOhm load, tuned to 1950 MHz and backed
off to 15/32 of the onset current, was used to rank sizings by the tank swing
of the 1 dB point at ff. Narrowing the gate-source fraction is the strongest
lever, but the source node's own conductance (follower gds, sinks, bleed) is
reflected into the tank multiplied by C1/Cs, so a small fraction leaves no
onset at 85 C. Longer channels cut gds, and narrower followers lower gm/I at
-40 C only at the price of the hot corners.

.. list-table::
   :header-rows: 1

   * - Sizing (core-and-coil deck)
     - Tank swing at 1 dB, ff
     - Hot corners
   * - first cut, fraction 0.49, 160 um a side, L 0.15
     - 167 mV
     - onset at every corner
   * - fraction 0.25, L 0.15
     - 367 mV
     - no onset at tt or ss
   * - fraction 0.33, 240 um a side, L 0.25
     - 257 mV
     - onsets within a ratio of 1.7
   * - fraction 0.33, 120 to 180 um a side, L 0.25
     - 288 to 403 mV
     - ss onset 2.5 times ff, back-off Q 40 to 55
   * - fraction 0.2, 200 um a side, L 0.3
     - 663 mV
     - 10 mA a side at the ff onset

Three sizings were then run in the whole resonator (``largesignal`` bench, the
1 dB tank swing referred to the output through the buffer's loss, schematic
core unless named):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizing
     - tt
     - ff
     - ss_cold
   * - 5
     - C1 7.3 pF, C3 1.6 pF, 240 um a side at L 0.25, buffer widened to
       300 um a side (loss 3.2 dB at tt), back-off 15/32
     - -5.4 dBm
     - -6.8 dBm
     - -7.1 dBm
   * - 6
     - C1 8.5 pF, 200 um a side at L 0.2, back-off 17/32
     - no onset at ss (peak ratio 0.99, ``core`` bench)
     -
     -
   * - 7
     - C1 7.3 pF, C3 1.6 pF, 240 um a side at L 0.2, back-off 17/32
     - -5.6 dBm (extracted -5.9)
     - -6.4 dBm (extracted -7.0)
     - -7.3 dBm (extracted -7.2)

Attempt 7 is the present design. Its cell conductance rises as
c (gm/I)^2 a^2 with c = 0.08 to 0.09, and at -40 C the follower runs at a gm/I
of 18 to 20 per volt, so the gate-source swing at the 1 dB point is only 44 mV.
Meeting -6 dBm at ff and ss_cold needs about 15 % more tank swing, so about a
quarter less rise. Lower gm/I at -40 C needs a narrower follower, and a smaller
gate-source fraction needs a lower source conductance, and either removes the
onset at 85 C with low passives, where the peak conductance is already only
1.07 times the tank loss (``core`` bench at ss_passives_low, extracted). The
remaining lever is a lower back-off Q, which gains 0.4 to 1.1 dB at ff and
costs rejection, while ff already runs at Q 19.1 to 21.1 (``response`` bench,
extracted). The ``compression`` bench, which adds the gm stage and buffer at
large signal and takes the worst back-off code, gives -7.30, -6.90, -7.99 and
-7.97 dBm at tt, ss, ss_cold and ff in the CI run of commit d54a06c. These
attempts changed only the cell, and section 16 closes the row with the supply
room and the capacitor ratio.

10. Tuning by zero susceptance misses the gain peak
===================================================

With the larger C1 the cell's conductance falls steeply with frequency, so the
tank impedance peaks above its zero-susceptance frequency. At tt the peak lay
7.3 MHz above it (1960.0 against 1952.7 MHz at DAC code 16), and the response
bench's worst peak offset reached 10.7 MHz against 10 MHz. The benches now pick
the tuning code whose impedance peak lies nearest 1950 MHz (``Tank.peak``). The
onset keeps its definition at the zero-susceptance frequency. The worst peak
offset is then 0.6 to 4.7 MHz at the corners (``response`` bench, extracted).

11. Extracted core slow in transients
=====================================

``signoff extract`` writes one device a finger (439 devices against 54 in the
schematic), and the ``compression`` bench at ff did not finish within its
20 minutes on a machine loaded with other runs. Magic's own merging writes summed junction areas next to M = k,
which SPICE multiplies again, and left the tt tank 45 MHz low at tuning code
0. The core is now simulated from signoff's extraction with identical fingers merged by
``layout/merge_fingers.py`` (32 devices, m = k and mult = k, mean junction terms), whose
``core`` bench figures at tt equal those of the unmerged netlist to five
digits.

12. Extraction moves the tuning codes down
==========================================

Magic adds about 5 % to every MIM (8 % to a bank unit) and 0.58 pF of wiring to
TP and TN, so the extracted tank needed codes 0 to 18 where the schematic
needed 7 to 30 (``core`` bench, every corner). The fixed MIM was cut from
14.4 um to 11 um a side, which puts the corners and crossings at codes 6 to 26.

13. Common-mode conductance negative near 20 GHz
================================================

After the buffer followers were widened to 300 um a side, the stability bench
gave -2.4 mS at ss and -4.8 mS at ss_cold at the top of its sweep (CI run of
commit bc298b7), against +8.1 mS at ss_cold with the earlier buffer
(``signoff sim`` of ``stability`` on the same core). A follower driving a
capacitive load shows a negative input conductance that grows with frequency,
and the wider devices moved it into the sweep. A 20 ohm kit poly resistor
(``res_generic_po``, 5 um by 2 um) in series with each side's gates makes the
input conductance positive again: the minimum is now 10.5 mS at ss_cold near
11 GHz, and the gain at tt is unchanged within 0.1 dB.

14. System transient four times its CPU budget
==============================================

One system run at tt took 17.8 CPU minutes on the drawn core (``signoff sim``
at commit d54a06c, beside a CI run), and CI took 51.7 to 53.9 minutes, ten
system runs taking most of it. The transient is 9.02 us at a fixed 20 ps step
(457 754 points) over 810 equations, about 150 of them kit MOSFETs whose body
networks add five nodes each, at 2.1 Newton iterations a point. Device
evaluation is 71 % of the time, so neither the step control nor the solver
can give much. The 48-cycle listen set the length, seven trials of 57 cycles.

The listen was cut to 24 cycles (480 ns), and the transient uses KLU. In the
tt run with the longer listen, the onset code itself (34) grew from the
kick's 24 mV to 50 mV in 110 ns and saturated at 175 mV, and code 35 grows
faster. The system transient is now 5.66 us and took 7.7 CPU minutes at tt
alone on the machine, with the same searched code, ring-down and rejection as
before (``signoff sim`` at tt, this change). At ss with low passives, the
onset code 52 grew from 21 mV to 115 mV within the listen without tripping the
comparator, and codes 53 and 54 tripped (searched 53, 1 LSB, ``signoff sim``
of ``system`` at that crossing). The detector therefore needs well over its
36 to 49 mV when the swing rises this slowly, so the listen was not cut below
24 cycles. KLU took 8 % off a 1.5 us piece of the same transient.

A 25 ps step was tried as a third attempt. It took 6.4 CPU minutes at tt
(386 s against 462 s), gave the same codes, and moved the rejection from
10.45 to 10.54 dB and the ring-down from 27.49 to 27.28 dB (``signoff sim`` of
``system`` at tt on a copy). The trapezoidal rule shifts a driven tone's
response up in frequency by about (pi f h)^2 / 3, 15 MHz at 1950 MHz for
25 ps against 10 MHz for 20 ps, which favours the passband tone over the
stopband one. The step was left at 20 ps so that the rejection row is not
read optimistic, and the system run stays over the 5-minute budget, at
7.7 CPU minutes. Device evaluation bounds it, at about 1.6 ms a point for the
whole circuit, and the search itself needs seven trials of at least 480 ns.

In the CI run of commit dcadef9 the 15 system transients took 4.06 to
5.21 CPU minutes, 4.70 at tt and 5.21 at ss, up to eight at a time, with the
same step, solver and listen, in that of commit ee0d65c, with the same
circuits, 3.67 to 4.85, and in that of commit 1dd7835 4.73 to 5.64. The budget
stays open, met in one run of three.

15. Model fits and the model's ring test
========================================

The first tank fit ran Gauss-Newton on unscaled parameters (henries, farads,
ohms and siemens in one step) and stopped far from the optimum: 1.89 ohm of
coil loss with 2.6 mS in parallel at tt, where the known-answer tests with a
5.3 ohm coil failed. Scaling each step by the parameter's size and an
analytic Jacobian return the known tanks to 1e-4, and the tt fit gives
4.96 ohm and 0.42 mS.

A straight line of capacitance against tuning code left up to 15 fF at single
codes, which put the model's peak 7 MHz from the transistors'. One weight a
bank bit, with the fixed part set exact at the chosen tuning code, brought the
peak error at that code to 0.1 MHz (``model`` bench at tt).

The first sweep called a code oscillating when its ring was still above 1 mV
in the late window. A 0.1 V kick leaves about 64 mV on the tank, not the
64 uV that the limit assumed, so the model's onset read three codes low at
every corner. The ring test now kicks with 1 mV and calls a code oscillating
when the late ring is above the early one or above the ring just after the
kick, and the model's onset equals the transistors' at the chosen tuning code
at every corner (``make model``).


16. Output compression closed with the supply room and the capacitor ratio
=========================================================================

The large-signal bench now splits the 1 dB of output compression, at the input
drive where the output has fallen 1 dB, between the rise of the net tank
conductance (cell), the rest of the fall from input pins to tank (gm stage)
and the fall from tank to output (buffer). With the sizes of commit ba8a834
the cell took 0.83 dB of the 1 dB at ff and ss_cold, so the attempts of
section 9 had been ranked by the right stage but judged without the buffer's
loss, which sets how much tank swing a given output needs. Every attempt below
was run with ``signoff sim`` of the ``largesignal`` and ``core`` benches on a
working copy of the design between commits 5e5e49f and 9c80f19, which
includes the DAC of section 17 from attempt D on, and is ranked by the
``compression`` bench at ff and ss_cold where that bench was run. The
compression figures of the large-signal bench are at the nominal back-off code,
those of the compression bench the worst of the three back-off codes. The peak
ratio and onset are the core bench's at ss with low passives, where the cell is
weakest.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from the previous line
     - ff, ss_cold (dBm), large-signal
     - ff, ss_cold (dBm), compression bench
     - Peak ratio, onset at ss, low passives
   * - base
     - design of commit ba8a834
     - -7.84, -7.98
     - -7.97, -7.99
     - 1.06, 51
   * - A
     - buffer followers 600 um a side, sinks 5.85 mA a side (+3.6 mA)
     - -7.00, -6.79
     - -6.82, -7.01
     -
   * - B
     - cell followers 360 um at L 0.3 (base buffer)
     - -8.11, -7.98
     -
     - 1.15, 43
   * - C
     - cell followers 240 um at L 0.3
     -
     -
     - 0.90, none
   * - D
     - B with C3 18 um, DAC LSB 1.25 times, buffer of A
     - -6.08, -6.11
     - -6.22, -6.22
     - 1.08, 43
   * - E
     - D with C3 17 um
     - -5.65, -5.43
     -
     - 1.01, 59
   * - F
     - D with C3 16 um
     - -4.56, -4.92
     -
     - 0.95, none
   * - G
     - D with C3 20 um and C1 8.5 pF
     - -6.30, -6.56
     -
     - 1.19, 35
   * - H
     - G with C1 9.9 pF, DAC LSB 1.33 times
     - -5.66, -5.55
     -
     - 1.14, 37
   * - I
     - H with C1 11.6 pF, fixed MIM 5 um
     - -4.31, -4.69
     - -4.60 (ff)
     - 1.04, 50
   * - J
     - H with C1 10.8 pF, fixed MIM 4 um
     - -5.09, -4.98
     -
     - 1.06, 46

The buffer alone (A) gave 1.0 dB at ff and ss_cold, mostly from its loss
(2.9 to 2.1 dB at ff). A narrower follower lowers the cell's gm/I at -40 C but
ends the onset at 85 C with low passives (C), where the cell's conductance
flattens with current. Longer followers (B) cut the source node's gds and move
that limit out, at the same cold onset current. The fraction of the tank swing
across the follower's gate and source is the strongest lever, 0.32 in the base
design. Cutting C3 lowers it (D to F) but also lowers the cell's series
capacitance, which raises R/X and flattens the hot corner's conductance.
Raising C1 lowers the fraction as far with more series capacitance, so the
peak ratio at the hot crossing holds (G to J). Attempt J, with the gm-stage
pair of section 19 and the buffer sinks trimmed to 5.5 mA a side for 0.7 mA
of supply margin, is the present design. C1 of 10.8 pF puts 0.25 of the tank
swing across gate and source.

The present design gives -4.60, -4.25, -5.09 and -5.02 dBm at tt, ss, ss_cold
and ff, and -4.41, -5.10 and -4.16 dBm at ff hot with low supply and passives,
ff with high passives and ss with low passives (``compression`` bench,
``signoff sim`` at commit 9c80f19). The
large-signal bench splits the compression as below, before (commit 5e5e49f,
the cell of commit ba8a834) and after (commit 9c80f19). Each share is in dB of
the 1 dB, at the nominal back-off code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell, gm stage, buffer, before
     - Cell, gm stage, buffer, after
     - Tank swing at the 1 dB point, before / after
     - Buffer loss (dB), before / after
   * - tt
     - 0.77, 0.12, 0.12
     - 0.72, 0.19, 0.11
     - 292 / 357 mV
     - 3.21 / 2.37
   * - ss
     - 0.68, 0.18, 0.15
     - 0.65, 0.20, 0.15
     - 306 / 372 mV
     - 3.35 / 2.46
   * - ss_cold
     - 0.82, 0.11, 0.08
     - 0.78, 0.15, 0.09
     - 250 / 321 mV
     - 2.83 / 2.02
   * - ff
     - 0.83, 0.09, 0.07
     - 0.82, 0.13, 0.07
     - 255 / 317 mV
     - 2.88 / 2.13


17. DAC low bits starved at ss_cold
===================================

At ss_cold the DAC's nfet_01v8 switches, with their sources at QBIAS (0.63 to
0.84 V) and their gates at 1.71 V, had too little gate drive once body effect
raised their threshold. The 0.5 um LSB switch saturated, so steps that turned
bit 0 on rose by half their weight or less near code 32, and the full
scale fell to 185 uA against 295 uA at tt (a deck of bias, DAC and the cell's
mirror diode, every code at the operating point). Low-Vt switches of at least
4 um, scaled with the bit above that, keep every switch in triode: the largest
DNL is 0.02 LSB at ss_cold and 0.003 LSB at tt. Over 10 fixed-seed mismatch
samples of the same deck, with low-Vt switches of 1 um and sources of 8 um at
L = 1 a unit, the largest DNL was 0.96 LSB, from source mismatch at the step
to code 32 and from LSB switches that saturated again at the top codes. With
the 4 um switches and the sources at L = 2 and twice the width it was at most
0.46 LSB over 16 samples, at the step to code 32. The core bench now
prints the DNL from the DAC's output current at every corner. In its 8
fixed-seed mismatch samples at ss_cold the DNL spans 0.09 to 0.30 LSB and no
step of the net conductance reverses (``signoff sim`` at commit 9c80f19).


18. Longer sink mirror starves the DAC
======================================

The sink mirror carries about 30 % of the output noise at ss (a .noise run of
the design of attempt J with every device's share). A mirror at L = 1 (600 um,
diode 24 um) was tried to lower its gm. Its diode raised QBIAS so far that the
DAC's switches lost their triode margin again: the DNL reached 1.0 LSB at
ss_cold and 0.64 LSB at ss, and the onset at 85 C with low passives left the
DAC's range (``signoff sim`` of ``core`` on a working copy). The mirror stays
at L = 0.5, and the noise was met at the gm stage instead (section 19).


19. Noise figure at 85 C after the cell resize
==============================================

The larger C1 needs more follower gm for the same cell conductance, and the
noise of the follower and sink reaches the tank through the same divider, so
attempt J read 14.96 dB at ss against 15 dB (``noise`` bench). In the noise
run of section 18 the cell made 70 % of the output noise and the gm stage's
pair 16 %, and every noise source of the tank is referred to the input through
the pair's gm. The pair was widened from 45 um to 135 um a side at the same
3 mA (gm 13 to 20 mS at tt), which gives 11.45 dB at ss and 9.59 dB at tt
(``signoff sim`` at commit 9c80f19), with the gm stage's share of the
compression unchanged within 0.02 dB.


20. System transient stopped by the solver under mismatch
=========================================================

Three of eight mismatch samples of the ``system`` bench at ss_cold stopped
with "Timestep too small" and trouble at node INN, samples 1 and 8 at 1.02 us
and sample 6 at 1.68 us, so the search was not judged there (``signoff sim
signoff/ikat_qtank.toml system --corner ss_cold --samples 8 -j 3`` at commit
ba8a834). Both times are falling clock edges in the trials
at codes 32 and 16. The nominal run and the other five samples ran to their
end, and the deck of sample 1 ran to its end without ``.option klu``.

Each input side was driven by two behavioural sources in series, one for each
burst. The node between them had no conductance, so its row carried only the
two branch entries. In ngspice's KLU interface every time point is refactored
with the pivot order of the last full factorization, and the matrix is ordered
again only when a pivot is exactly zero. With the node tolerance raised from
1 uV to 10 uV as a diagnostic, the deck of sample 1 stopped at the same time
with the trouble on the stacked source's branch current, after 4.3 Newton
iterations a time point against 2.2 with one source a side at the normal
tolerance. The error therefore lay in the source loop and showed first at INN,
which sits at 0 V, where only the 1 uV absolute tolerance applies. Which pivot
lost its accuracy was not traced inside ngspice.

The attempts below were run by hand on the deck of sample 1 with the 20 ps
step, one thread each, in groups of three run together (``ngspice -b`` on
copies of the deck). CPU times compare only within a group, because the machine was
shared.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Deck
     - Result
     - CPU
   * - 1
     - KLU, stacked sources, to 1.1 us
     - stops at 1.02 us
     - 75 s to the stop
   * - 2
     - default sparse solver, to 1.1 us
     - runs
     - 97 s
   * - 3
     - KLU with pivrel 0.5, to 1.1 us
     - runs
     - 85 s
   * - 4
     - KLU, one source a side carrying both bursts, to 1.1 us
     - runs
     - 59 s
   * - 5
     - KLU, each side a current source beside 50 ohm to ground, to 1.1 us
     - runs
     - 62 s
   * - 6
     - attempt 1 with a node tolerance of 10 uV (diagnostic)
     - stops at 1.02 us
     - 56 s to the stop
   * - 7
     - default sparse solver, 5.66 us
     - searched 32, latched 15, 10.43 dB
     - 346 s
   * - 8
     - KLU, one source a side, 5.66 us
     - the same
     - 302 s
   * - 9
     - KLU with pivrel 0.5, stacked sources, 5.66 us
     - the same
     - 315 s
   * - 10
     - KLU with pivrel 0.5, one source a side, 5.66 us
     - the same
     - 477 s
   * - 11
     - default sparse solver, one source a side, 5.66 us
     - the same
     - 511 s
   * - 12
     - KLU, one source a side, 5.66 us
     - the same
     - 479 s

Attempts 7 to 12 took the same 287 031 time points and the same Newton
iterations, and gave the same codes and rejection. The bench now drives each
side from one source that carries both bursts, which removes the node, and
keeps KLU with pivrel 0.5, so that every pivot of a full factorization is at
least half of its column's largest entry. Each part cured the stop on its
own. Both are kept because one pivot order serves the whole transient while
the circuit's sizes still change. The stricter pivots cost no time (attempts
10 and 12), and KLU stays 7 to 13 % faster than the sparse solver (attempts
7, 8, 11 and 12). Gear integration was not tried, because its damping at
20 ps would slow the tank's growth near onset, which the search measures.

With the fix every run of the same command ran to its end (the design of
commit ba8a834 with the bench of commit 9335bf5), with the figures below. The nominal run and the samples
that ran before gave the same figures as before.

.. list-table::
   :header-rows: 1

   * - ss_cold
     - Small-signal onset
     - Searched onset
     - Rejection
     - Transient CPU
   * - nominal
     - 31
     - 32
     - 10.90 dB
     - 5.8 min
   * - sample 1
     - 32
     - 32
     - 10.43 dB
     - 5.5 min
   * - sample 2
     - 29
     - 30
     - 10.96 dB
     - 5.9 min
   * - sample 3
     - 31
     - 32
     - 10.32 dB
     - 5.7 min
   * - sample 4
     - 30
     - 30
     - 10.87 dB
     - 5.6 min
   * - sample 5
     - 32
     - 32
     - 11.06 dB
     - 5.2 min
   * - sample 6
     - 32
     - 32
     - 10.44 dB
     - 5.9 min
   * - sample 7
     - 34
     - 34
     - 10.93 dB
     - 6.4 min
   * - sample 8
     - 32
     - 32
     - 10.09 dB
     - 5.7 min

The nominal runs and 8 samples at tt, ss and ff also ran to their end with
the fix (``signoff sim signoff/ikat_qtank.toml system --corner tt,ss,ff
--samples 8 -j 3``, the same design and bench), every search within 1 LSB of the
small-signal onset. At tt the nominal run still reads onset 34, searched 34,
ring-down 27.49 dB and rejection 10.45 dB. A transient took 5.2 to
8.1 CPU minutes over both runs, three at a time on the shared machine. The
search is now judged over mismatch samples at ss_cold as well as at tt (row
onset_mismatch_cold, 5 samples, as many as the CI run's 30 minutes leave room
for once the row comes first among the own rows).

On the present design (section 16) the same bench ran the nominal corners and
6 samples at tt and at ss_cold to their end, with every search within 1 LSB
of its small-signal onset (``signoff sim signoff/ikat_qtank.toml system`` at
commit 9335bf5, 16 transients of 6.7 to 9.6 CPU minutes, six at a time beside other runs).


21. Onset code moved with temperature
=====================================

With the DAC reference taken straight from the 50 uA bench reference, the
onset code rose with temperature at every process corner, from 22 at -40 C to
36 at 85 C at tt, 23 to 36 at ss and 22 to 37 at ff (``drift`` bench at
commit f1f6180). A code searched at one end and run at the other gave a
loaded Q of 12.1 to 15.3 and 7.09 to 7.90 dB of rejection one way, and 49 to
87 the other way. The cause is the followers' gm at a fixed current, which
falls as the part warms, so the DAC current at onset rose from 138.7 to 184.0
and 233.2 uA at tt from -40 to 27 and 85 C (137.4 to 228.9 uA at ss, 137.6
to 241.5 uA at ff). That law is steeper than absolute temperature (1.68 against
1.54 from end to end) and almost the same at every process corner. These
currents come from a scratch testbench around the drift bench's search, run
at commit f1f6180 and not kept.

The DAC reference now takes a PTAT current from a self-biased loop in
qtank_bias, less a fixed share of the bench reference, which steepens the law
to that of the onset. The attempts below were run on working copies between
commits f1f6180 and 9b90c3f with ``signoff sim`` of the ``drift`` bench at tt,
ss and ff unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Reference
     - Result
   * - A
     - Loop with pfet_01v8 mirrors, 1.7 um of the bench reference mirror
       taken off
     - At ss and -40 C the operating point settled with GP and GN joined
       through the start-up device and the DAC reference at zero. The mirror
       devices were below threshold at 1.71 V, and the start-up pull-down was
       too weak to switch the start-up device off. No onset at ss_cold.
   * - B
     - Low-Vt mirrors, 4 um start-up pull-down, pull-up at L = 20
     - Onsets 28 and 28 at tt, 36 and 34 at ss, 21 and 22 at ff (-40 and
       85 C). Least Q 17.84 at ss, searched hot and run cold. At 85 C with
       low passives the DAC's full scale (671 uA at ff_hot_low) passed the
       cell's peak, so 13 codes did not lower the net conductance there, and
       the DNL reached 0.76 LSB at ss_passives_low (``core`` bench at the
       crossings). The PTAT share follows the poly resistor, and taking a
       fixed share off enlarges that spread by about 1.4.
   * - C
     - B with the cell of section 22 and the DAC reference scaled by 0.85
     - Onsets 29 and 28 at tt, 36 and 32 at ss, 22 and 22 at ff. Least Q
       16.92 at ss, where the high resistor leaves a smaller PTAT share, so
       the fixed share steepens the law most.
   * - D
     - 1.3 um taken off, DAC reference 22.8 uA at 27 C typical
     - Onsets 28 and 28 at tt, 33 and 33 at ss, 22 and 23 at ff. Every
       drift row met, least Q 18.10 at ff, searched cold and run hot, and
       rejection at least 9.69 dB.
   * - E
     - D with the back-off step of 16/32 in place of 17/32
     - Loaded Q 20.0 to 24.9 both ways at tt, ss and ff, rejection at least
       10.24 dB. Output compression -5.38 dBm at ff and -5.09 dBm at ss_cold
       (-5.06 and -4.99 with D), supply current 19.01 mA at tt
       (``compression`` and ``current`` benches).

Attempt E is the present design. At the same onset code the back-off Q is
lower at -40 C than at 85 C at every corner. A reference slightly flatter than
the onset law, as at ff, raises the cold end's Q for a code searched hot, and a
steeper one lowers it. The loop starts at every corner and crossing after
supply ramps of 0.1 and 10 us (``startup`` bench).


22. Cell peak below 1.15 times the tank loss at 85 C
====================================================

At 85 C with low passives the most negative net conductance over the DAC
codes was 1.07 times the tank loss, and 10 % more coil loss left no onset
(``core`` bench at ss_passives_low and ss_passives_low_lossy, commit
f1f6180). The DAC's full scale set that figure. Driving QBIAS from an ideal
current up to 975 uA in a scratch deck (not kept) gave the cell's own peak,
1.135 at ss_passives_low and 1.12 at ff_hot_low, where it came at 525 uA, so
no DAC range could reach 1.15 there. Each attempt below was measured that way
at ff_hot_low and ss_passives_low and judged with the ``compression`` bench at
ff and ss_cold, on working copies between commits f1f6180 and a902d69.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Attempt
     - Change
     - Peak over the tank loss, ff_hot_low and ss_passives_low
     - Compression at ss_cold and ff
   * - 1
     - 0.4 pF more between S1 and S2 (C3 of 2.0 pF)
     - 1.36 and 1.35
     - not run. The tuning code fell 11 steps, which ss (code 4) cannot
       follow, and 18 % more of the tank swing reaches the gate and source.
   * - 2
     - 0.2 pF from each source to VDD
     - 1.18 and 1.20
     - not run, the same costs in part
   * - 3
     - Coil leads 20 um wide (0.175 ohm a side at 85 C, was 0.35)
     - 1.19 and 1.21
     - -5.06 and -5.17 dBm
   * - 4
     - 3, with the cascode gate held at 0.95, 1.05, 1.14, 1.25, 1.35 and
       1.45 V by an ideal source
     - 1.02, 1.12, 1.20, 1.29, 1.36 and 1.40 at ff_hot_low
     - -5.03 and -5.22 dBm at 1.30 V
   * - 5
     - 3, with the cascode divider at 12 and 36 um (three quarters of VDD,
       1.28 V at 1.71 V)
     - 1.30 and 1.29
     - -5.09 and -5.38 dBm with the reference of section 21

Attempt 5 is the present design. At 1.71 V and 85 C the sink mirror needs more
of the source's headroom at 12 mA than a cascode gate at two thirds of VDD
left it, and the cascode now runs near triode there without cost to
compression. The divider was first drawn as 9 and 27 um. The shorter upper
resistor put its top contact under the strap that joins its lower end to NCAS,
which shorted NCAS to VDD, and LVS failed. The upper resistor keeps its 12 um
and the lower one grew to 36 um. With the coil 10 % lossier the peak is 1.20,
1.18 and 1.21 times the tank loss at ss, ss with low passives and ff at 1.71 V
and 85 C, and the onsets are 39, 27 and 30 (``core`` bench at the lossy
crossings, commit 81a9430).


23. A stale compiled model loaded without an error
==================================================

A model card that named the new third-order parameters loaded into an
``qtank.osdi`` compiled before them with only a warning from ngspice
("unrecognized parameter ... ignored"), and the model bench read 1.3 to
2.6 dB of P1dB error. ``make model`` and ``make test`` rebuild the compiled
model first, but the model session did not check it. The session now refuses
a compiled model older than ``model/qtank.va`` and any card that ngspice
reports a parameter of as unrecognized (``tests/python/test_model.py``).


24. The cascoded reference loop found other operating points
============================================================

The PTAT loop of qtank_bias was first cascoded with wide-swing mirrors, the
gate of each diode taken from the drain of its cascode, and the cascode gates
made from a resistor drop in series with a diode. At tt and 27 C the
operating point settled with GP at 0.06 V and the nfet cascode gate at
1.60 V, and the DAC reference read 0.06 uA. The pfet cascode, not the diode,
then set the current of MPA. With true diodes on MNA and MPA and cascodes on
MNB and MPB only, a cascode gate made from the loop current through
9.2 kOhm still left a second state: 5 uA in the loop with the drain of MNB at
46 mV, where MNB in triode and the falling gate agree. The nfet cascode gate is
now the sum of two diodes that copy MNA and the cascode, which holds the drain
of MNB at the voltage of GN at any current, and the pfet cascode gate is a
diode less the loop current through RCP. These ran in scratch decks of the
bias and the DAC alone (not kept).

25. Two stacked pfet diodes at 1.71 V and -40 C
===============================================

The pfet cascode gate was first the sum of two pfet diodes. With 40 um pfets
each needs 0.83 V at ss, -40 C and 1.71 V, so the leg that makes the gate ran
out of headroom (VCP at 0.10 V, its nfet in triode) and the DAC reference
moved 1.0 % from 1.71 to 1.89 V there (scratch deck of the bias). The pfets
of the loop and its copies are now 80 um wide and the gate is one diode less
the drop across RCP, which leaves MPB and its copies about 0.4 V at ss,
-40 C and 1.71 V and 0.5 V at tt. The reference now moves 0.27 to 0.38 % over
the supply range at the four corners (``startup`` bench).

26. A low-Vt loop gave the reference too steep a law
====================================================

To free headroom the loop was first built from low-Vt nfets, with about
2 uA taken off X through a resistor (0.723 of the 27 C value at -40 C and
1.221 at 85 C, at tt). The ``drift`` bench on that working copy gave onsets
of 31 at -40 C and 28 at 85 C at tt and 36 and 32 at ss, and a loaded Q of up
to 30.28 at ss, searched at -40 C and run at 85 C. The current through the
resistor barely changes with temperature, because MND sits near its
zero-temperature-coefficient point, so it acts as the fixed share of the
bench reference did. The loop is now built from regular nfets near weak
inversion (MNA 40 um, MNB 320 um) with low-Vt cascodes, and 2 uA through R2
(0.775 and 1.194 at tt). The ``drift`` bench gives onsets 30 and 30 at tt,
34 and 32 at ss and 25 and 27 at ff (commit cbf1e16).

27. The select's balance at 27 C followed the threshold corner
==============================================================

The COILTC legs first added loop current into X and took V(X)/R out of it,
equal at 27 C and tt. V(X) is the gate voltage of MND, so the balance moved
with the threshold corner: the select's value at 27 C fell 8 % at ss and rose
8.6 % at ff, and with a coil whose loss follows the top metal the ``coildrift``
bench read onsets of 49 at -40 C and 38 at 85 C at ss (loaded Q up to 37.6)
and 23 and 27 at ff (Q 17.5 to 33.4). The current taken out is now VBE/R from
a pnp (sky130_fd_pr__pnp_05v5_W3p40L3p40, eight in parallel) with a level
shift up and down through two low-Vt nfets, which moves the balance by
-1.5 % at ss and +1.7 % at ff and falls 0.3 %/K, so the legs need less
current for the same slope.

28. The top-metal select across the passive corners
===================================================

With a coil whose series loss follows the kit's top metal, the onset current
must rise from -40 to 85 C by a factor that depends on the passive corner,
not only on the coil. The select is set at tt, so ss (resistors and MIMs
high) needs a shallower law and ff (both low) a steeper one. Splitting the
corners at the ss process on the same working copy, the ``coildrift`` onsets
at -40 and 85 C were 43 and 37 with both high, 48 and 46 with high resistors
and low MIMs, 21 and 23 with low resistors and high MIMs, and 22 and 28 with
both low. With the bias resistors alone made 15 % longer at tt the onsets
moved from 34 and 32 to 42 and 39, so the reference's own scale explains
little of it, and the tank's passives the rest. A select that does not know
the passive corner therefore holds the code to about ±12 % at best, which is
where the loaded Q reaches the row limits. The attempts below ran the
``coildrift`` bench on working copies between commits 2de1939 and cbf1e16.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Select legs
     - Loaded Q, least to highest (onsets at -40 and 85 C)
   * - 1
     - 38 um of loop current and VBE/R, moderate-inversion loop
     - tt 21.7 to 25.5 (33, 33); ss 21.4 to 29.97 (42, 37); ff 18.7 to 35.2
       (24, 28)
   * - 2
     - 40 um
     - tt 22.6 to 26.7 (34, 32); ss 20.6 to 30.6 (43, 37); ff 19.0 to 29.2
       (25, 27)
   * - 3
     - 39 um
     - tt 21.8 to 24.8 (33, 32); ss 21.0 to 30.3 (42, 37); ff 18.8 to 29.8
       (24, 27)
   * - 4
     - 2, with the DAC's cascode resistor at 12 um instead of 9 for more
       headroom at small references
     - ss 20.9 to 31.4 (43, 36); not kept
   * - 5
     - the loop near weak inversion, 39 um
     - tt 22.1 to 24.9; ss up to 30.7; ff 19.3 to 28.9
   * - 6
     - 5 with 37.8 um, balanced at 27 C
     - tt 21.8 to 25.1 (35, 34); ss 22.6 to 27.0 (41, 38); ff 19.4 to 29.3
       (28, 31)

Attempt 6 is the present design (commit cbf1e16, with the reference 5 % lower
as section 29 gives). Every coil drift row is met, but ff keeps only 0.65 of
loaded Q below 30. A pfet diode in place of the
DAC's cascode resistor kept the DAC's gain within 3 % from 4 to 50 uA in a
scratch deck, but it lowered the IDAC node until the bias's output cascode
left saturation, and no code reached onset at tt and ss, so it was not kept.

29. The DAC's top code and the operating point's tolerance
==========================================================

With the new reference 5 % above the old one at ss_cold, the DAC's top step
(code 62 to 63) came out 0.42 LSB short there (``core`` bench), because the
switches and cascodes of the top bits run out of headroom at the full 237 uA.
MI and MIC are now 6 um instead of 6.3, which brings the reference at ss_cold
back to 14.5 uA. The ``core`` bench then read 0.24 LSB at ss_cold and
0.11 LSB at tt, both at code 50, where one code alone was low. The cascoded
reference has a high output impedance, and ngspice's default relative
tolerance of 1e-3 left the operating point's DAC current that far off. The
DAC current is now solved to a relative tolerance of 1e-6, and the largest
DNL is 0.025 LSB at ss_cold (``core`` bench, commit cbf1e16).

30. Trapezoidal ringing in the start-up testbench
=================================================

The start-up bench's ripple figure rose from 0.6 to 3 % with the new bias. A
scratch transient of the bias and DAC at ss and -40 C showed the DAC reference
swinging 0.90 uA peak to peak with the trapezoidal rule, most of it at half
the step rate, against 0.18 uA with Gear, where only the 100 MHz ripple
remains. The testbench now integrates with Gear.

31. The system transient costs more with the new reference
==========================================================

The new qtank_bias has 51 devices against 17, and the system transient's
cost per time point rose with them. The same transient at tt took 591 s
with the new bias and 481 s with the old one (two runs side by side on this
machine, 287 400 time points each), and 9.2 CPU minutes alone in the system
bench at commit cbf1e16. The time points and iterations are the same, so the
extra cost is device evaluation. The CPU budget of a system run stays open
(section 14).


32. The gm pair's finger count and its common centroid
======================================================

The input pair is drawn in one row with the finger pairs around each drain
in the order M1 M2 M2 M1, which needs a multiple of four fingers a side. The
first drawing used 20 fingers of 6.75 um a side and lost about 6 % of the
stage's transconductance in the kit models at tt (``gmstage`` bench). The
pair is now 28 fingers of 4.82 um a side, 134.96 um against the schematic's
135 um, and the drawn stage gives 8.29 mS at tt against 8.38 mS for the
schematic with the same fingers, the rest lost to the wiring of the gates.

33. One finger of a wide device passes LVS
==========================================

The buffer's layout fault was first one finger left out of a sink half (55 of
110) or of a follower (59 of 60). signoff's LVS compares sizes within 1 %,
so a sink half drawn with 54 fingers matched its schematic. The fault now
leaves one of the 14 fingers of the OUTN side's cascode MC2 out (130 um
against 140 um), which LVS refuses.

34. The fixed MIM could not be dropped outright
===============================================

The drawn gm stage and buffer add about 7 and 50 fF to each tank pin, and
the tuning code at ss and ss_cold fell from 4 to 3 of 31 (``core`` bench).
The fixed MIM (4 by 4 um) was first removed from the core script, but its
two plate straps are also where the tank pins' bars meet the bank, and the
shortened bars left the tank pins joined to the followers' sources in the
drawing (LVS: port TP with S1's devices). The MIM is now 2 by 2 um with the
drawing otherwise unchanged, and the tuning codes are 4 at ss and ss_cold,
12 at tt and 22 at ff, and 4 to 21 at the crossings with the lossier coil
too (``core`` bench, commit fd63978, and ``signoff sim`` of
``benches/crossings.toml``).

35. The bank's switches bent the onset law at high tuning codes
===============================================================

With the gm stage and buffer drawn, the CI run of commit ce27899 missed the
metal-coil drift row at ff: onset codes 28 at -40 C and 32 at 85 C, and a
code latched at 85 C gave loaded Q 31.59 at -40 C (limit 30). At ss the
onset moved the other way (43 to 40) and at tt not at all. Sweeping the
tank's conductance against the Q-enhancement code at fixed tuning codes
(outside CI, at the extracted netlist of that run) showed that the onset's
move from -40 to 85 C follows the tuning code, not the process: at ff it was
-0.1 code at tuning code 4, +0.9 at 12, +2.8 at 21 and +4.0 at 28 with the
specification's coil. Each bank unit that is switched in adds the loss of
its switch, whose on-resistance rises with temperature, and ff uses 21 of
the 31 units. Twice the switch width halved that move but cost about two
tuning codes of off-state capacitance at ss, where the code is 4. Low-Vt
switches of the same size (``nfet_01v8_lvt``) cut the move at ff from +2.8
to +1.4 codes with no loss of tuning range. With them the CI run of commit
7e839ce gives metal-coil onsets of 29 and 30 at ff and a loaded Q of 20.01 to
28.13, and every row is met.
