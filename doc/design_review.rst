.. ==========================================================================
.. design_review.rst     review findings of the resonator plan
.. ==========================================================================

=============================
ikat-qtank design review
=============================

1. Findings
===========

The plan was read by reviewers who had no part in it, working by hand
arithmetic on concrete cases. Each finding below kept its failing case, and the
plan was changed before design. The table gives the finding, its severity, what
was done and the run that covers it. Figures are schematic figures from the CI
run of commit b05cf58 (``signoff run signoff/ikat_qtank.toml``) unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - With body effect a 0.8 pF cell peaks near 3 mS, below the 3.40 mS coil
       loss, so no code reaches onset and ERROR latches code 0.
     - high
     - M1 and M2 sit in isolated p-wells with the body on the source. The cell
       is sized from its full admittance, with C1 = 7.3 pF and C3 = 1.6 pF
       since the compression repair (R12). The core bench prints the peak
       conductance ratio, 1.42 at ff and 1.18 at ss on the extracted core.
     - ``core`` bench at every corner (figures ``peak_ratio``,
       ``onset_code``)
   * - R2
     - Leftover oscillation of one trial trips the next, so most onsets end
       more than 1 LSB off.
     - high
     - Each trial holds code 0 with HOLD_RST for 2 cycles, then the trial code
       for 4 settling cycles with HOLD_RST still asserted.
     - ``sequencer`` bench with a resonator model that keeps ringing across a
       code change (a copy without the quench fails 1022 checks); ``system``
       bench at ss
   * - R3
     - Code 0 is never tried and onset 64 wraps.
     - high
     - A first trial at code 0, a 7-bit onset with 64 for no trip, and ERROR
       with code 0 for a trip at code 0, no trip, an onset outside 12 to 56 or
       a zero back-off step.
     - ``sequencer`` bench cases onset 0, 1, 11, 12, 31, 32, 56, 57, 63,
       never and always
   * - R4
     - The back-off rule misses the Q window, and compression was budgeted at
       the wrong point.
     - high
     - The back-off fraction b = 15 was chosen from the simulated conductance
       against code. Compression is judged at every corner at the worst of the
       three back-off codes. The compression row is still missed (section 2).
     - ``response`` bench (``q_loaded_below``, ``q_loaded``,
       ``q_loaded_above``); ``compression`` bench at every corner
   * - R5
     - Only the response bench judged the neighbouring back-off codes.
     - medium
     - Every bench that judges a binding row prints the worst figure over the
       back-off codes that onset-1, onset and onset+1 give.
     - ``noise``, ``compression``, ``supply`` and ``current`` benches
   * - R6
     - A code latched at one temperature fails at another.
     - medium
     - The search runs at every power-up and after a temperature change, as
       the README states. In the CI run the back-off code found at ss 85 C
       (21) lies 9 codes below the onset at ss -40 C (30), so a code latched
       hot does not oscillate cold. This was read from the two corners'
       figures, not simulated as one sequence.
     - ``response`` and ``system`` benches at ss and ss_cold; the sequence
       itself is listed in ``signoff/pending``
   * - R7
     - The buffer does not reach -4 dB on 8 mA.
     - medium
     - Buffer followers in isolated p-wells, 4.5 mA each, and a common-mode
       path of kit resistors on the outputs.
     - ``response`` bench ``gain_db``; ``stability`` bench
   * - R8
     - The CPU budget left out most system runs.
     - high
     - System runs are single transients of 5.66 us with a 24-cycle listen,
       queued first under ``-j 8``; their CPU time is recorded in the README.
     - one timed ``system`` run at tt; the CI wall time
   * - R9
     - The DAC range rule contradicted the onset window.
     - high
     - Larger cell capacitance, a sink mirror of 25 and a DAC LSB of 4.4 uA
       put the onsets at codes 27 to 40 over the corners and 24 to 52 at the
       crossings (``core`` and ``stability`` benches, extracted core).
     - ``core`` and ``response`` benches, ``onset_code`` and
       ``nonmonotonic_steps``
   * - R10
     - The tuning bank was off-centre and small MIM units spread more than
       11.5 %.
     - medium
     - Bank units of 4.9 um (27 fF differential extracted) and a fixed MIM of
       one plate, 11 um a side on the drawn core, so that the corners and
       crossings need tuning codes 6 to 26.
     - ``response`` bench ``tune_code`` at every corner
   * - R11
     - A schematic fault in the drawn core cannot fail once the core is
       extracted.
     - medium
     - Circuit faults go into blocks that stay schematic. The first one is a
       coupling MIM of qtank_gm at a hundredth of its area.
     - ``[[fault]]`` entries in ``signoff/ikat_qtank.toml``

2. Second review
================

A second reading of the plan found five more cases. They are entered here as
they stand for the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - A 20 ns kick lasts 39 periods of 1950 MHz, so its falling edge cancels
       the ring of its rising edge.
     - medium
     - qtank_peak derives a single pulse of about half a tank period from the
       rising edge of KICK.
     - ``system`` bench; block testbench of qtank_peak
   * - S2
     - A steady oscillation at the back-off code passes a decay-only row.
     - high
     - The system bench measures the strongest tone from 1 to 4 GHz at the tank
       nodes, differential and common mode, before the passband tone and after
       the ring-down, and prints a negative ``backoff_decay_db`` above 2 mV.
     - ``system`` bench (``quiet_mv``, ``backoff_decay_db``)
   * - S3
     - A 640 ns wait is too short for onsets near code 56.
     - medium
     - The wait was set to 48 cycles (960 ns) for the first cut, and cut to
       24 cycles (480 ns) after the runs of the drawn core showed the growth
       (design failures, section 14). At ss with low passives (onset 45 since
       the compression repair) the search reads 46, within one LSB.
     - ``sequencer`` bench (trial timing); ``system`` bench
   * - S4
     - An onset measured at 1950 MHz reads about 2 LSB high, because the tank
       resonates higher near onset.
     - high
     - The onset is the lowest code whose conductance is negative at its own
       zero-susceptance frequency. One routine in ``python/qtank/bench.py``
       serves every bench.
     - every bench that searches (``onset_code``)
   * - S5
     - The ERROR window has no margin beyond the designed onset range.
     - medium
     - Corner onsets lie at codes 22 to 36. At ss, 85 C, with low passives
       the onset reaches 45 and one mismatch sample 47 (``make crossings`` at
       commit 9c80f19), so every corner and crossing keeps onset-1 and onset+1
       at least 8 codes inside the window (R24). Every bench fails when
       onset-1, onset or onset+1 would set ERROR.
     - every bench that searches

3. Review of the first cut
==========================

The first cut met every binding row on the schematic except output compression.
Its review re-ran parts of the circuit with independent decks and read the
revised compression budget and the plan for the drawn core by hand arithmetic.
Figures below come from the CI run of commit d54a06c, with the core
extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R12
     - The cell's gm compresses at the tank swing that -6 dBm needs (1 dB
       point at 225 mV of tank swing at tt, -10.6 dBm).
     - high
     - C1 7.3 pF against C3 1.6 pF, so 0.32 of the tank swing reaches the
       follower's gate and source (0.49 before), followers of 240 um a side at
       L = 0.2 um, buffer followers of 300 um a side (loss 3.2 dB at tt, 4.6
       before) and a back-off of 17/32. The compression point rose from
       -10.7 to -12.8 dBm to -6.9 to -8.0 dBm, still short of -6 dBm (design
       failures note, section 9). R21 closes the row.
     - ``largesignal`` and ``compression`` benches at every corner
   * - R13
     - The noise figure took the source at the simulation temperature, about
       0.7 dB low at 85 C.
     - medium
     - ``noise_figure_db`` takes the source at 290 K,
       F = 1 + (v_in^2 - 4kTR)/(4k 290 R).
     - ``noise`` bench; unit tests with known answers at 85 C and -40 C
       (``tests/python/test_measure.py``)
   * - R14
     - No routing capacitance was simulated on TP, TN, OUTP and OUTN.
     - medium
     - The top level carries 25 fF on TP and TN to the gm stage, buffer and
       detector, 15 fF on each coil lead and 25 fF on each output, each with its
       basis. The core's own nets come from its extraction.
     - ``response`` and ``core`` benches at every corner and crossing
   * - R15
     - A plain deck run by hand misses the kit's HSPICE mode.
     - medium
     - ``benches/blocks/.spiceinit`` sets ``ngbehavior=hsa``, and ``make
       blocks`` runs the block testbenches from that folder and fails when the
       log does not show the mode.
     - ``make blocks``
   * - R16
     - Lead resistance to the coil was in no estimate, and the hot crossing's
       onset would pass code 56.
     - high
     - 0.35 ohm a side in the top level (met5 at its 85 C sheet value). The
       sink mirror of 25 puts the onsets at codes 24 to 52 over corners and
       crossings. At ss, 85 C, with low passives one LSB of search error
       leaves three codes to the window top instead of four, which stays
       listed in ``signoff/pending``.
     - ``core`` and ``response`` benches at the corners and crossings;
       ``system`` bench at ff with high passives
   * - R17
     - The budget stated the cell's overdrive as current over gm.
     - medium
     - The budget uses c (gm/I)^2 a^2 with c fitted at each corner (0.08 to
       0.09 extracted).
     - ``largesignal`` bench (``cell_c``, ``gm_over_i``)
   * - R18
     - The same 5 mA of supply room was offered twice.
     - medium
     - The buffer's loss was cut by width at the same current, and the cell's
       gate-source fraction by its capacitors. The supply current at tt is
       15.14 mA, against 14.97 mA in the first cut.
     - ``current`` bench at tt
   * - R19
     - The back-off Q lever gives almost nothing at the worst corner.
     - medium
     - The back-off moved only from 15/32 to 17/32, which keeps the loaded Q
       between 19.1 and 21.5 over the corners (17.8 at ff with high passives)
       and the rejection at least 10.1 dB.
     - ``response`` and ``compression`` benches at ff and ss_cold
   * - R20
     - Magic extracts the isolated p-well as an area term only.
     - medium
     - Extraction gives 43 fF a source against 131.5 fF for the kit junction
       at 0.9 V at tt (28 and 92 fF before the followers were lengthened).
       ``layout/well_junction.py`` measures the islands in the GDS and
       writes the missing 88.1 fF from each source to VDD into the merged
       extraction, which every whole-resonator deck and the drawn core's
       configuration simulate (row R31). The fixed MIM sets the tuning codes
       of every corner and crossing inside codes 2 to 29.
     - ``response`` and ``stability`` benches on the extracted core at every
       corner; ``make crossings``

4. Review of the drawn core, the model and the datasheet
========================================================

The review of the drawn core re-ran CI on a clean clone, measured compression
at tt with an independent deck on the extracted core, re-ran the compression
bench's deck with a changed buffer, and added mismatch runs of the core and
system benches at ss_cold. Figures below come from ``signoff sim`` runs of the
present design unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R21
     - The compression row was listed as out of reach while its largest
       levers were untried: 4.9 mA of the 20 mA was unused at tt, and every
       attempt had changed only the cell.
     - high
     - The buffer's followers are 600 um a side at 5.5 mA a side (loss
       2.37 dB at tt, 3.21 before), the cell's followers 360 um at L = 0.3,
       C1 is 10.8 pF against C3 of 1.6 pF, so 0.25 of the tank swing reaches
       the followers' gate and source (0.32 before), the DAC's LSB is 6.7 uA
       and the fixed MIM 4 um. The gm stage's pair is 135 um a side for the
       noise figure at 85 C. Ten attempts, ranked by the compression bench
       at ff and ss_cold, are in the design failures note, section 16.
       Supply current 19.29 mA at tt. Output P1dB -4.60, -4.25, -5.09 and
       -5.02 dBm at tt, ss, ss_cold and ff, and -4.41, -5.10 and -4.16 dBm at
       the three crossings (``signoff sim`` at commit 9c80f19).
     - ``compression`` bench at every corner and crossing; ``current`` bench
       at tt; ``stability`` bench (18.3 mS least at ss_cold)
   * - R22
     - The attempts were ranked by a cell-only estimate that leaves out the
       gm stage and buffer.
     - medium
     - The ``largesignal`` bench raises the input drive to the output's 1 dB
       point and splits the fall into the cell (net conductance rise), the gm
       stage (the rest of the fall from input pins to tank) and the buffer
       (tank to output). The shares before and after are tabled in the design
       failures note, section 16 (cell 0.72 to 0.82 dB of the 1 dB now).
     - ``largesignal`` bench at every corner (``cell_share_db``,
       ``gm_share_db``, ``buffer_share_db``)
   * - R23
     - The model kept the gm stage and buffer linear, so its output P1dB read
       1.3 to 2.4 dB above the extracted core's (model against transistors
       -5.2 and -7.30 dBm at tt, -4.5 and -6.90 at ss, -6.7 and -7.99 at
       ss_cold, -6.3 and -7.97 at ff).
     - medium
     - The gm stage and buffer each carry the cell's third-order term, with
       k_gm and k_buffer fitted at every corner from block transients at
       1950 MHz at three amplitudes. The ``model`` bench sweeps the model and
       the transistors at the nominal back-off code with the compression
       bench's sweep. On the present design (``signoff sim`` at commit
       9c80f19) the model reads -3.98, -3.80, -4.66 and -4.73 dBm against
       -4.37, -4.25, -4.97 and -5.02 dBm at tt, ss, ss_cold and ff, 0.29 to
       0.45 dB high (0.23 to 0.60 dB on the design of commit ba8a834).
     - ``model`` bench at every corner (row model_compression, figure
       ``p1db_error_db``, at most 1 dB); unit tests of the fit and of the
       compiled model's stages (``tests/python/test_model.py``)
   * - R24
     - An unmet margin was dropped from the open items: at ss, 85 C, low
       passives the onset was code 52 and one mismatch sample 54, three codes
       below the window top with one LSB of search error, not four.
     - medium
     - The DAC's LSB of 6.7 uA and the cell of R21 put that crossing's onset
       at code 45, searched 46, and 44 to 47 over 8 mismatch samples. Every
       corner and crossing lies between codes 21 and 45, so onset-1 and
       onset+1 stay at least 8 codes inside codes 12 to 56.
     - ``core`` and ``supply`` benches at the crossings (``make crossings``)
       and the ``system`` bench there, at commit 9335bf5
   * - R25
     - The finger merge wrote m = k alone, so each merged device took one
       mismatch draw with the sigma of a single finger, 8.9 times too large
       for the sinks (80 fingers) and 4.9 times for the followers (24).
     - low
     - Each merged device carries mult = k beside m = k. The kit's nfet_01v8
       and pfet_01v8 use mult only in their mismatch term, which is divided
       by sqrt(l w mult), so the nominal figures are unchanged.
     - ``supply`` bench at tt, mismatch sample 1 (``signoff sim
       signoff/ikat_qtank.toml supply --corner tt --samples 2``). The merge
       of commit ea00837 gives a supply rejection of 92.04 dB with onset 34
       and back-off 16, the merge of commit ba8a834 (m = k alone) 92.45 dB,
       35 and 17, and the unmerged extraction 88.70 dB, 33 and 16. Without
       mismatch both netlists give 116.43 dB, onset 34 and back-off 16. Over
       8 samples the onset spans codes 33 to 35 merged and unmerged, and 33
       to 36 with m = k alone.
   * - R26
     - The DAC's low bits lost most of their weight at ss_cold, where the LSB
       switch (nfet_01v8, 0.5 um, source at QBIAS) saturated, and two of 8
       mismatch samples of the core bench had codes whose net conductance did
       not fall.
     - high
     - Low-Vt switches of at least 4 um, scaled with the bit above that, and
       the sources at L = 2 and twice the width. The core bench prints the
       DNL of the DAC's output current, 0.02 LSB at ss_cold and at most
       0.30 LSB over 8 mismatch samples there. The design failures note,
       section 17, has the cause and the runs.
     - ``core`` bench at every corner (row dac_dnl, at most 0.5 LSB) and
       with 8 mismatch samples at ss_cold (row core_monotonic_mismatch); the
       DAC fault still fails core_monotonic
   * - R27
     - The system transient stopped under mismatch at ss_cold (samples 1, 6
       and 8 at 1.02, 1.68 and 1.02 us, "Timestep too small" at node INN), so
       the search was not judged there, and the search was judged with
       mismatch at tt only.
     - medium
     - Each input side is driven by one source that carries both bursts,
       which removes a node without conductance between two stacked sources,
       and KLU runs with pivrel 0.5. The cause and twelve recorded attempts are
       in the design failures note, section 20. Row onset_mismatch_cold
       judges the search over 5 samples at ss_cold, listed first among the
       own rows so that its runs start early, which the CI run's 30 minutes
       leave room for.
     - ``system`` bench at ss_cold with 8 samples on the design of commit
       ba8a834: every run ends, with searched onsets 30 to 34 at most 1 LSB
       from the small-signal onsets; the nominal runs and 8 samples at tt,
       ss and ff. On the present design, 6 samples at tt and at ss_cold
       (``signoff sim`` at commit 9335bf5)

5. Review of the compression closure
====================================

The review of the compression closure re-ran CI on a clean clone, and then ran
the whole resonator with the coil's loss scaled, with a code searched at one
temperature and used at the other, and with the output load changed. Figures
below come from ``signoff sim`` runs of the present design unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R28
     - At 85 C the onset survived only about 7 % more coil loss: the cell's
       most negative conductance was 1.07 times the tank loss at ss with low
       passives, and with 10 % more coil loss no code reached onset there.
     - high
     - The coil leads are drawn 20 um wide (0.175 ohm a side at 85 C, was
       0.35) and the sink cascode gate sits at three quarters of VDD, which
       gives the sink mirror its headroom at 12 mA and 85 C. The peak is now
       1.28 times the tank loss at ss with low passives and 1.18 to 1.21
       with 10 % more coil loss, where the onsets are 27 to 39 and the
       searches within 1 LSB. The coil's series loss scales with the
       parameter coil_loss. Five attempts are in the design failures note,
       section 22.
     - ``core`` bench at every corner (row core_peak_margin, at least 1.15);
       ``core``, ``response`` and ``system`` benches at the lossy crossings
       and ``coilmargin`` bench (``make crossings``, ``make coilmargin``)
   * - R29
     - A code searched at one temperature failed at the other, because the
       onset current rises about as T\ :sup:`1.2` and the DAC reference was
       constant (onset 22 at -40 C and 36 at 85 C at tt).
     - high
     - qtank_bias gives the DAC reference a PTAT share from a self-biased
       loop with its start-up, less a fixed share of the bench reference.
       The onset codes at -40 and 85 C are 28 and 28 at tt, 33 and 33 at ss
       and 22 and 23 at ff. The back-off is half the onset code (b = 16),
       which centres the loaded Q at both ends. Five attempts are in the
       design failures note, section 21. The share of the bench reference
       was later replaced by a cascoded loop with no share of IREF (R32),
       with onset codes of 30 and 30 at tt, 34 and 32 at ss and 25 and 27
       at ff.
     - ``drift`` bench at tt, ss and ff (rows drift_rejection, drift_gain,
       drift_q_low, drift_q_high); ``startup`` bench at every corner (row
       bias_startup); ``make sequence``
   * - R30
     - The tank's centre frequency and Q depend on the output load, which
       the datasheet did not state.
     - medium
     - The datasheet's output load section gives the buffer's output
       impedance and the f0, loaded Q, gain and net conductance into 100 ohm,
       200 ohm, an open output and 100 ohm with 0.5 pF, none of which makes
       the tank oscillate.
     - ``load`` bench at tt (``benches/crossings.toml``)
   * - R31
     - Comments of qtank_bias did not match its sizes, the p-well junction
       lived only in the bench package, and a stale compiled model loaded
       without an error.
     - low
     - qtank_bias and qtank_dac state the DAC reference in LSB units and
       the NBIAS pole with its 24 pF of gate load (0.65 MHz). The junction is
       measured from the GDS and written into the merged extraction by
       ``layout/well_junction.py`` (88.1 fF a source), which the drawn core's
       configuration simulates too. The model session refuses a compiled
       model older than ``model/qtank.va`` or one that ngspice reports a card
       parameter of as unrecognized.
     - ``tests/python/test_well_junction.py``,
       ``tests/python/test_model.py``; ``signoff run
       signoff/qtank_core.toml``


6. Review of the temperature law
================================

The review of the temperature law re-ran CI on a clean clone and then gave
the bench reference IREF a tolerance and a temperature coefficient, changed
the supply after the search, loaded the netlists with ngspice's model check
on and put extra capacitance on the tank nodes. R36 was taken up when the gm
stage and the buffer were drawn. Figures below come from the CI run of commit
d7cfa41, and those of R36 from the CI run of commit 7e839ce, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R32
     - About a third of the DAC reference was a share of IREF taken off the
       PTAT current, so IREF's own temperature coefficient bent the onset
       law, and the drift Q rows failed at ff for +0.75e-3/K and more.
     - high
     - The DAC reference no longer uses IREF. It is the current of a
       cascoded PTAT loop near weak inversion (MNA, MNB and RP) less about
       2 uA of V(X)/R2 taken off at X, so RP sets the DAC's scale and the
       loop its temperature law. IREF feeds only the gm stage, buffer and
       detector bias, and the pin table states its tolerance (±5 %) and the
       temperature coefficients the design holds (-1.5e-3 to +3.3e-3/K).
     - ``irefdrift`` bench at tt, ss and ff (rows iref_drift_rejection,
       iref_drift_gain, iref_drift_q_low, iref_drift_q_high)
   * - R33
     - The supply current row left IREF about 8 % of room (19.63 mA with
       IREF 5 % high).
     - medium
     - The pin table states IREF at 50 uA ±5 %, and the current bench runs
       again with 52.5 uA. The supply current at tt is 18.88 mA, and
       19.57 mA with IREF at the top of its tolerance.
     - ``current`` bench (row supply_current_iref_high at tt)
   * - R34
     - The DAC reference rose 3.6 to 5.5 % from 1.71 to 1.89 V, and codes
       found at one supply gave a loaded Q of 18.5 at the other.
     - medium
     - MNB and MPB are cascoded with their drains held at the diodes'
       levels (two diodes that copy MNA and the cascode, and a diode less
       the drop across RCP), and the outputs MPO, MIC and the select legs
       are cascoded too. The reference moves 0.27 to 0.38 % over the supply
       range at the four corners.
     - ``startup`` bench (row bias_supply, at most 1 %); ``supplydrift``
       bench at every corner (rows supply_drift_rejection,
       supply_drift_gain, supply_drift_q_low, supply_drift_q_high)
   * - R35
     - The start-up pull-up XMSU (pfet_01v8, 0.42 by 20 um) lay in a bin
       whose ss parameters give Pclm < 0, and signoff's runs simulate it
       with the model check off.
     - low
     - The pull-up is 0.42 by 8 um, inside a valid bin at every corner. A
       bench loads the whole resonator's deck with ngspice's model check on
       and runs its operating point at every corner.
     - ``modelcheck`` bench at every corner (row model_check, no device
       refused)
   * - R36
     - The drawn gm stage and buffer would push the tuning codes off the
       bank's low end: ss, ss_cold and the ff crossing with high passives
       sat at code 4 of 0 to 31, and 60 fF more a side moved ss to 3.
     - medium
     - The gm stage and buffer are drawn (about 7 and 50 fF more on each
       tank pin), which moved ss and ss_cold to code 3. The fixed MIM is cut
       from 4 by 4 to 2 by 2 um, which brings them back to 4 at ss and 5 at
       ss_cold, with 12 at tt and 22 at ff. A row holds every tuning code
       between 2 and 29.
     - ``core`` bench at every corner (row tuning_room); ``core`` bench at
       the crossings, 4 to 22 with the lossier coil too (``make crossings``
       at commit 7e839ce)

The review also found that a coil whose loss follows the kit's top-metal
coefficient (3.5e-3/K) moved the onset from code 19 at -40 C to 41 at 85 C
at tt, so that a latched code held for only about 15 K. Two static pins,
COILTC1 and COILTC0, now steepen the DAC reference's law through legs that
add loop current to X and take VBE/R off it, equal at 27 C, so the value at
27 C stays. COILTC = 2 suits the top-metal coil, and the ``coildrift`` bench
judges it at tt, ss and ff (rows coil_drift_rejection, coil_drift_gain,
coil_drift_q_low, coil_drift_q_high). How far one select can serve every
passive corner is recorded in the design failures note, section 28.
