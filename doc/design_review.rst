Design review findings
======================

Each finding of the plan's design review and of the second and third readings of the plan
is listed with how the project answers it. "Not yet" means that no part of the
project covers the case yet; the part that will is named in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run that covers it
   * - 1
     - In cycles 4 and 5, units that are not selected keep the smaller value S.
       The charge is then k (L - S), which never goes negative, so B4 and B5
       are stuck. At 30 degrees the code reads 00000 for 00010.
     - high
     - Every unselected unit goes to VCM in the compare part, so the charge
       is k L - 20 S.
     - The behavioural loop takes every unselected unit to VCM in cycles 4
       and 5. Its tests give 00010 at 30 degrees and 00000 at 10 degrees,
       and the atan2 code at 288 phases away from the bin edges with the
       ideal and the 4, 8, 14, 20 levels. A copy of the loop that left the
       unselected units on S gave ENOB 2.45 and failed 39 of the loop's
       tests (a probe on a copy of the loop). The cdac gives every group
       of each side its own VCM select (``cells/cdac.spice``). The
       ``codes`` bench drives the compare pattern of every cycle with each
       unselected group on VCM, and reads no wrong decision in ten
       conversions of the extracted front end, 30 degrees among them, at
       tt, ss and ff (own row ``wrong_decisions``, the phase_frontend
       note).
   * - 2
     - The sign of I for cycle 3 was taken from B2, and only B4 and B5 were
       complemented in the second and fourth quadrants. Codes come out wrong
       at 100 and 200 degrees.
     - high
     - B1 = q, B2 = q xor i, B3 = r3 xor B2, B4 B5 = F xor (r3 xor B2). The
       sign of I is B1 xor B2 and the cycle-5 level follows r4.
     - Loop tests: one phase in each octant against atan2, the raw
       results and bits at 100 degrees, the cycle-5 level taken from r4,
       and ENOB 4.968 with the ideal levels and 4.939 with 4, 8, 14, 20
       (the Behavioural phase loop note). A copy of the loop that took the
       sign of I from B2 and complemented only B4 and B5 gave ENOB 1.44 and
       failed 42 of the loop's tests. The ``codes`` bench takes its select
       patterns and expected decisions from the same equations and checks
       every raw decision of one phase in each octant, 10 and 30 degrees,
       on the extracted front end at tt, ss and ff.
   * - 3
     - Latch outputs that are precharged high and fed straight to the AND
       gates make S = R = 1 just after CLK falls. Both SR outputs drop, the
       held bit is lost, and a decision bench would time that glitch.
     - high
     - The latch has a PMOS input pair and its outputs are discharged while
       CLK is high, so both decision signals are low during reset and only
       the winner rises. The AND gates also take CLK inverted.
     - ``decision`` bench: opposite full-scale decision in the cycle before,
       time to the rising edge of the output that must rise, and a failed
       run when it does not rise, falls back, or the other output rises.
   * - 4
     - An open-items row ``phase_frontend:*`` would hide a met row that
       slips later, a DRC error in a landed cell, or an uncaught fault.
     - high
     - ``signoff/pending`` names each open row and fault. DRC, LVS and
       extraction of the comparator are never pending.
     - ``signoff run`` rejects a pending row under which nothing fails, so a
       row must go once it is met.
   * - 5
     - Levels measured as the ratio of full-scale top-plate steps drive the
       preamplifier into limiting, and its gate-drain charge reads as a level
       error of several percent that the conversion never sees.
     - high
     - Levels are to be measured with EN low and top-plate steps of 20 mV
       or less, and checked at one point against the input ratio at which
       the comparator flips.
     - The cdac's ``levels`` bench steps the bottom plates by 30 mV, which
       gives 19.8 mV of differential top-plate step at tt after extraction
       (the cdac note). The front end's ``conversion`` bench measures the
       levels with the comparator in place, EN low and CLK held high, with
       13.5 mV of top-plate step: 0.03 to 0.04 % off without mismatch and
       0.172 % at the worst of 30 samples a corner (row ``dac_level``).
       ``python -m sizing.flip_ratio``, run in CI after the sign-off,
       finds group 1's level from the input ratio at which the comparator
       flips, at tt: 0.199951 against the bench's 0.199950 in the sign-off
       run on the tree of commit f075c9d.
   * - 6
     - The CI budget did not close: about 370 sign-off runs at about 10 s of
       CPU each, and 5 to 6 s of each only loads the models.
     - high
     - CPU per bench is measured at each landing; the whole of ``.ci/run``
       runs under a one-hour time-out that fails. Measured here, loading
       the models takes well under a second of a run.
     - ``doc/budget.md``; the CI log's total time.
   * - 7
     - Benches that apply the input at 0 ns give the preamplifier 83 ns to
       settle, while the bit cycle gives it 23.3 ns after a full-scale
       decision the other way.
     - medium
     - The offset, decision and wake-up benches drive the comparator through
       185 fF, reset the top plates until 55 ns, step the far plates at
       60 ns and let CLK fall at 83.3 ns, with the opposite full-scale step
       in the cycle before. The preamplifier time constant is held to 8 ns.
     - ``offset``, ``decision`` and ``wakeup`` benches; the ``preamp``
       bench and the project's row ``preamp_tau`` (8 ns or less at every
       corner, after extraction). The sizing search holds every candidate
       to 8 ns at its worst corner with the layout's wiring, and a test
       rejects a candidate just past it.
   * - 8
     - One A_VT from 20 pairs under-predicts the mismatch of short devices,
       since the kit scales mismatch with 1/W, 1/L and 1/WL terms.
     - medium
     - The sizing tool predicts the offset from the mismatch grid, each
       finger a device of its own, and its search aims at 4.1 mV one sigma
       at every corner. The latch input pair is 2 um2. The offset row itself
       is judged on 30 mismatch samples of the extracted netlist at every
       corner.
     - ``offset`` bench at 30 samples a corner. The device tables hold the
       mismatch of 200 pairs at each of 25 sizes, two current densities and
       three corners, and a test holds the grid's interpolated sigma at
       1/0.3 um to a 200-pair deck of that size. The prediction check runs
       20 schematic samples of the preamplifier, the latch and the
       comparator at tt in CI, and of the minimum input pair; the 60-sample
       study and the extracted samples are in the Comparator sizing note.
   * - 9
     - No bench decodes an output code of the real front end, so a select
       wired to the wrong sign, or a DAC step that settles too late, passes
       every row. With I = +0.4 V and Q = -0.5 V a wrong QNEG select in
       group 3 gives r3 = 0 and a wrong octant.
     - high
     - Full conversions of the extracted front end in the bit-cycle timing,
       at least one phase per octant, decoded with the bit equations, must
       fail on any wrong code.
     - The ``codes`` bench: ten conversions, one phase per octant and 10
       and 30 degrees, every raw decision read from OUTP and OUTN against
       the bit equations; own row ``wrong_decisions`` at zero at tt, ss and
       ff. Its tests on a stand-in: a copy with group 3's QNEG select wired
       like QPOS gives a wrong cycle 3 at I = +0.4 V and Q = -0.5 V, and a
       DAC that settles too late gives wrong decisions.
   * - 10
     - EN had no place in the timing. Raised at the start of a conversion, a
       mirror whose gate was discharged takes tens of nanoseconds to come
       back, and the first decision can be wrong while every row that runs
       with EN high passes.
     - high
     - EN drives a switch in series with the tail's source. The tail gate
       stays on the bias diode, which keeps conducting IBIAS, so nothing has
       to be recharged when EN rises. EN must rise no later than the start
       of the first comparison cycle, 83.3 ns before CLK falls. A first
       version that pulled the tail gate to VSS gave no decision after
       extraction at tt and ss, in a sign-off run before commit 38f2444.
     - ``wakeup`` bench at tt, ss and ff: EN low for a whole cycle, raised
       with CLK at the start of the test cycle, 1 mV overdrive about the
       trip point, the decision must be right and within 40 ns.

   * - 11
     - The kit's older ngspice library applies 2.8 % um of mismatch to a
       MIM unit, so a 2 x 2 um unit reads 1.3 to 1.5 % one sigma and the
       4-unit level fails the every-sample row about half the time. The
       combined models that sign-off simulates apply 0.47 % um.
     - medium
     - The sizing tool sizes against the combined models and reports the
       expected worst sample of 30 under the older library beside it.
     - The MIM tables of both models (0.218 and 1.478 % at 2 x 2 um, 1000
       units a size). The DAC sizing note gives 0.167 % expected worst
       sample with the combined models and 1.020 % with the older library
       for the chosen 2 x 2 um unit, with the strays fitted to the
       extracted cdac, and the 40-sample Monte Carlo of the
       schematic levels agrees with the predicted sigma of every level.
       After extraction the cdac's worst level error over 30 samples is
       0.137 to 0.142 % at tt, ss and ff (own row ``cdac_level``, the cdac
       note).
   * - 12
     - Transmission gates of standard devices passing VCM stop conducting at
       ss, -40 C and 1.62 V, so the top plates keep the last cycle's charge.
     - medium
     - Every DAC switch and the top reset use ``nfet_01v8_lvt`` at 0.15 um
       and ``pfet_01v8_lvt`` at 0.35 um, sized at that crossing, and each
       group's gates scale with its units.
     - The switch table: 1069 kohm um for the standard pair and 25.6 kohm
       um for the low-threshold pair at 0.9 V at that crossing. The DAC
       search sizes the gates there, and the benchmark's ngspice runs
       settle them at every corner and at the crossing. The cdac's
       ``levels`` bench reads 0.0012 % or less of residual at 83.3 ns after
       a full-scale step of group 4, at tt, ss and ff after extraction (own
       row ``cdac_settle``). The corner study runs that bench at ss, -40 C
       and 1.62 V and reads 0.00038 % (the Corner crossings note). Its
       first pass there read the front end's ``dac_level`` at 3.07 % in one
       sample of 30: the conversion bench's SR latch started balanced and
       tipped inside the first level cycle's read, kicking the floating top
       plates. The bench now starts the latch set, and the own row
       ``dac_level_cold_low`` holds that crossing in every sign-off.
   * - 13
     - With +I and -I swapped in every group, LVS is clean and the levels,
       the in-place offset and the loop all pass.
     - high
     - An own row holds ``codes.wrong_decisions`` at zero, and a planted
       fault swaps the selects.
     - The fault ``i_sign_swapped`` swaps +I and -I in the cdac generator,
       so netlist and layout agree and LVS is clean. In the sign-off run on
       the tree of commit f075c9d it gave 27 wrong decisions of 50 at tt,
       ss and ff and failed ``wrong_decisions``.
   * - 14
     - The CI budget counted the conversion runs but not the cdac's
       ``levels`` runs and their fault.
     - low
     - Runs are counted bench by bench, and one run of each new bench is
       timed on an extracted netlist before its part lands.
     - ``doc/budget.md``: the ``levels`` bench takes 3.2 s of CPU a run on
       the extracted cdac, and the cdac adds 93 runs to each sign-off. The
       front end's ``conversion`` bench takes 20.9 s a run, with 93 runs and
       90 more for the level fault, which moved to the front end's level
       row; ``codes`` takes 30.1 s and ``supply`` 12.9 s, three runs each
       and three more of ``codes`` for the sign fault. The whole CI run at
       commit 3142674 took 1841 s on eight cores.
   * - 15
     - The followers were sized on a small step with the top reset left out.
       In cycle 2 at ss, -40 C and 1.62 V the pull-down current flows on
       through the top reset, and a class-A NMOS follower at 1.2 uA leaves
       the top plate 16.6 mV off VCM.
     - high
     - Push-pull or flipped-voltage followers with a replica-biased
       quiescent current, sized by transients with the switches, the
       cdac's load and the top reset at the worst crossing.
     - ``python -m sizing.trackhold search`` runs every candidate with the
       sampling switches, the cdac and its top reset in the tile's timing
       at tt, ss, ff and both 1.62 V crossings. Class A needs 2 uA a
       follower, the PMOS-input flipped-voltage follower cannot follow the
       range, and a push-pull follower at 675 nA settles to 0.23 mV on the
       schematic (the Track-and-hold sizing note). On the extracted cdac
       the same follower settles to 9.8 to 19 mV, so ``th_settle`` stands
       in ``signoff/pending`` (the track_hold note).
   * - 16
     - A settling error freezes into the top plates when the top reset
       opens, and the top plate then settles fully to the wrong value, so a
       row against the same run's final value reads zero.
     - medium
     - ``th_settle`` compares with the same run driven by ideal sources at
       the followers' settled outputs.
     - The sizing deck and the ``track`` bench both run the ideal-source
       reference. A stand-in that drives its output only after the top
       reset opens reads 235 mV of error while sitting within 0.002 mV of
       its final value (``tests/test_trackhold.py``), and the bench's own
       slow stand-in fails the row the same way.
   * - 17
     - An input above VDD at 1.62 V turns the hold switch's PMOS on, and
       the hold node droops by tens of millivolts over a conversion.
     - high
     - Bootstrapped NMOS switches, or an input range a PMOS threshold below
       1.62 V with a follower to suit.
     - The range is 0.1 to 0.45 V a side with a PMOS-input follower, so the
       sampling switch is a plain NMOS and no PMOS touches the hold node.
       The off switch leaks 0.9 to 2.7 pA at ss and ff, 85 C, 1.62 V
       (``python -m sizing.trackhold_hold``), and ``th_droop`` is met at
       both of those corners on the extracted cell in a first conversion.
   * - 18
     - Sub-cycle edges from a fast counter cost more current than the tile
       can spend.
     - high
     - A 12 MHz clock with both edges and one fixed standard-cell delay.
     - Not yet: the control logic.
   * - 19
     - The front end's benches already take CI near its time-out on two
       cores, and 90 transient gain-match runs would add more.
     - medium
     - The followers' gain match runs as one DC deck of 30 channels a
       corner.
     - ``track_match`` is one deck of 30 extracted channels, two decks a
       corner since sign-off takes no fewer than two samples; its CPU is in
       ``doc/budget.md``.
   * - 20
     - The documents stated EN's rule, the inputs' sources, ``th_droop``,
       the track-and-hold's outputs and the ENOB's amplitude more widely
       than they hold.
     - low
     - Each note and the datasheet name the condition.
     - None: a change to the documents alone.

A first reading that a 2 x 2 um MIM unit fails the level row took the older
library's 2.8 % um term for the kit's mismatch. Sign-off simulates the
combined models, where that term is the global spread of the capacitance and
the mismatch term is 0.47 % um (row 11).
