Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below
names its failing case, its severity, the fix taken into the design, and the test or run that
covers it. A second reading of the plan added cases S1 and S2. Where a run is recorded outside
CI, its command and result are in ``doc/records.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ramp near +525 mV. With the input pairs' channels formed at the strobe, each gate draws
       about 10 fC from the shared input (20 kOhm, 0.5 pF), the input sags by 14 % or more and
       codes 0 and 8 go missing. A search with a private 0.5 pF input sees one eighth of this.
     - Breaks ramp codes and model agreement, risks threshold error.
     - The comparator's input and reference devices keep their sources at VSS through reset,
       with the strobe switch above the latch and outputs reset low, so only the drain swing
       kicks. A kit MIM capacitor sits on each reference input. The search feeds each
       comparator through its one-eighth share of the input (160 kOhm, 62.5 fF per side).
     - ``ramp`` at every corner; the project rows ``shared_input_5`` and ``shared_input_8`` (S1);
       ``model_agreement`` at every corner, whose model takes the shared input's kick from
       searches at thresholds 1 and 8 with all eight comparators on one input.
   * - R2
     - ff_hot, tap RP8. If STROBE falls inside PH1, the reference device's channel charge
       returns onto another network and V_A2 moves 16 to 26 mV off Eq. 13. At ss_cold a slow
       decision is still pending when PH1 moves the taps.
     - Breaks tap settling, risks threshold error.
     - STROBE rises at CLK rising and falls on DONE (all eight latches hold a decision). PH2
       ends at least 10 ns later and PH1 follows after the non-overlap time. Without DONE,
       STROBE falls at CLK falling and the cycle skips its reset.
     - ``taps`` (tap_settle at ff_hot); ``phasegen`` bench rows strobe_margin,
       nonoverlap_reset, nonoverlap_redistribute and reset_width at every corner;
       ``comparator`` decides at +-525 mV after an opposite decision.
   * - R3
     - ss, 1.62 V, 0 C, the +-75 mV taps. Regular-threshold switches passing VCM have 0.72 V of
       drive against 0.76 to 1 V of threshold, so B2 settles slowly and follows A during the
       strobe (about 11 mV at theta5).
     - Risks threshold error.
     - nfet_01v8_lvt and pfet_01v8_lvt for the VCM and reset switches.
     - ``search`` at ss_cold (threshold_error); the taps bench at ss_cold with B2's excursion
       during the strobe (recorded: 14.2 mV against the plan's 1 mV with the new comparator,
       whose kick balance relies on the B nodes following the tap; the search is what counts).
   * - R4
     - n = 1 and n = 7 taps with equal switch and wire parasitics on every B node. Cb1/Cb2 is
       then not C1/C2 and the fixed point moves 1.5 to 4 mV.
     - Risks threshold error and model agreement.
     - Switch and dummy widths in the ratio n : (8 - n), bottom-plate parasitic in proportion
       to the units.
     - ``taps`` prints each tap's offset from (n/8)(0.3 V); the ``model`` bench takes each
       comparator's tap error from the charge-sharing equation with the extracted C1, C2 and C0
       (``charge_error_cmpK_mv``), and ``model_agreement`` holds it against the ramp at every
       corner.
   * - R5
     - tt ramp whose samples fall exactly on the thresholds, so each transition follows the
       sign of a sub-millivolt error.
     - False pass or fail of model agreement.
     - The ramp's strobes fall 2.5 mV off every ideal threshold. The model bench's own ramp
       steps 2 mV at a time through a window about each model threshold, on odd millivolts
       from it, and its figure is the distance to the far edge of the bracket.
     - ``ramp``; ``model`` (model_agreement); pytest ``tests/test_model.py`` (model errors of
       7.9 and 8.1 mV at several ramp phases, with 5 mV and 2 mV steps) and
       ``tests/test_model_bench.py`` (levels about each model threshold).
   * - R6
     - ss_hot, a search step stops with "timestep too small" and the failed measure keeps the
       previous step's value.
     - False pass of threshold error and SQNR.
     - Each step's decision is rebuilt from which comparator output fired in that step's
       strobe. A step without exactly one fresh decision, a short transient or any ngspice
       error makes the search exit non-zero.
     - pytest: a log aborting at a search step, a stale decision and a truncated raw file
       all fail. The SQNR is printed only after every threshold of the sample has been found
       and checked, and pytest checks that it is computed from that sample's thresholds.
   * - R7
     - PH1 never asserts. The taps never move, stay within 3 mV of the run's own last value
       and the start-up figure reads 0.
     - False pass of start-up.
     - Power-up from 0 V with every tap at 0 V; settled means within 3 mV of the Eq. 13 fixed
       point from the circuit's unit counts and the code right for an input between two
       thresholds. A run that never settles prints one more than the cycles simulated.
     - Planted fault ``tests/faults/ph1_held_low.patch`` (fails spec:startup); pytest with a
       dead string.
   * - R8
     - tt, a 1 us delay made by an RC edge into a minimum inverter: about 4 pC per edge,
       0.46 uW.
     - Breaks power.
     - No delay line. DONE ends the strobe. The remaining delays (at least 10 ns) drive only
       current-starved stages.
     - ``power`` prints the phase generator's share.
   * - R9
     - About 7,700 whole-quantizer cycles at 1.8 to 3.7 s each, 29 to 59 minutes on 8 cores.
     - Misses the CI aim.
     - The search settles the taps once per sample and steps every cycle in one transient.
       Steps are limited to 0.5 us, only needed nodes are saved, faults aim at short benches.
     - CI wall time, core count and CPU minutes printed by ``.ci/run``; seconds per simulated
       cycle and CPU minutes per bench (recorded, ``scripts/run_cost.py``).
   * - S1
     - Input held near +525 mV. Comparators 1 to 7 decide first with 150 to 1050 mV of
       overdrive and kick the shared input while comparator 8 is still deciding. The
       one-eighth-share search cannot see this.
     - Risks threshold error.
     - Not fixed. The case holds with the new comparator too: after their decisions the other
       comparators' pairs go into triode and kick the shared input, and theta8 sits 5.5 mV
       (6.0 mV before the string's devices were drawn as one finger) from the one-eighth share at ss_cold on the extracted string (9.5 mV on the schematic
       string, 8.5 mV at tt with the double-tail). Cutting each
       tail off at its decision gave 6.5 mV. The threshold row keeps the one-eighth share,
       as the specification's search defines it. The model takes the shared input's kick from
       the shared-input searches at thresholds 1 and 8, so that it agrees with the ramp.
     - Project rows ``shared_input_5`` and ``shared_input_8`` (bench ``shared5`` and the
       ``model`` bench's searches at threshold 8, at ss_cold, limit 3 mV); ``shared_input_8``
       is listed on signoff/pending with its figure.
   * - S2
     - The comparator outputs reset low. An active-low latch would see both inputs active at
       every reset and read 11111111 at the falling edge of CLK.
     - Breaks every code read at CLK falling.
     - The output latch is set only when one comparator output reads high and the other low,
       so the reset level (both low) is its inactive level. The ramp reads T at the falling
       edge of CLK.
     - ``ramp`` reads T at CLK falling at every corner.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms after it landed. Each finding below names the
test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - tt, no mismatch, comparator 8 at its threshold: the double-tail comparator's input
       differential stepped +8.5 % within 2 ns of the strobe, the taps' +1.8 %, so every
       threshold sat about 6.8 % toward zero and threshold error failed at ss_cold.
     - Breaks threshold error.
     - New comparator (see the next section): input and reference pairs on one tail under an
       inverter latch, the tail's edge slowed to about 20 ns, input gate capacitors that make
       the input move as the tap does.
     - ``search`` at ss_cold and ss_hot (threshold_error, 30 samples); the search with no
       mismatch at every corner and the kick table before and after (``doc/records.md``).
   * - F2
     - tt, 0.394 uW against 0.4 uW; the comparators drew about 500 fC a decision.
     - Breaks power.
     - The new comparator draws about 270 fC a decision (0.350 uW on the schematic string).
       The drawn string's phase lines then took it to 0.526 uW; drawn apart from their
       complements they give 0.433 uW, and a third attempt with wider spacing gave no less.
       Drawing every device as one finger gave 0.426 uW. The comparator's latch at 2/1 and
       1/0.5 um then gave 0.392 uW (65a6d25), which meets the row. The project's own row
       power_margin (0.34 uW, 15 % under the limit) is not met and stands on signoff/pending
       after three recorded attempts.
     - ``power`` at tt, shares recorded in ``doc/records.md``.
   * - F3
     - CI took 2897 s on 8 cores, with the ramp runs close to their 60-minute allowance.
     - Misses the CI aim.
     - KLU in every simulation, and a comparator with fewer switching nodes. Device bypass in
       the ramp, start-up and search benches, four settle cycles in the search, both
       configurations signed off side by side, and the shared-input comparison split in two
       benches that run together. Then every device of the drawn string as one finger
       (288 transistors extracted where 384 were), three check strobes in the search, the two searches
       of each shared-input bench side by side, three settle cycles ahead of the ramp, start-up
       over 17 cycles, and the PH1 fault aimed at the phase generator's bench. Later the model
       fault aimed at a row at tt alone, the model bench's search on ideal taps without the
       string, and the searches started from taps at their ideal values with two settle
       cycles (G3).
     - CI wall time and core-minutes per bench (``doc/records.md``).
   * - F4
     - The power bench wired the top level out by hand, so a change to it was missed.
     - False power figure.
     - The phase generator has its own supply pin (VDDPG) on the top level, and the power bench
       includes circuits/quantizer.spice.
     - ``power`` reads the top level.
   * - F5
     - ff_hot, the taps 2.66 mV against 3 mV, all moved about 2 mV one way.
     - Risks tap settling, more so once extracted.
     - PH1B lagged PH1 by 0.4 ns, so the NMOS reset charge went to the tap. Both phase pairs are
       now driven through matched paths (``doc/design_notes.md``).
     - ``taps`` at ff_hot (tap_settle) and the drawn string (tap_settle_drawn).
   * - F6
     - A 13 x 13 um reference capacitor on each of 16 inputs, with no reason given.
     - Area, and the kick balance of F1.
     - 5 x 5 um against the tail's feedthrough, since the tap's eight units already dilute it;
       the reason stands beside the device.
     - The kick table (``doc/records.md``).

Review of the comparator's change
---------------------------------

The plan of the new comparator was reviewed before it was built, by a reviewer who read only the
specification and that plan and simulated its own sizing of it. Its findings and what became
of them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ss, 1.62 V, 30 samples with the plan's devices at minimum size: theta8 52.5 mV off at 0 C
       and 53.5 mV at 70 C. The latch NMOS (0.7 mV at the input per mV of threshold shift, 24 mV
       sigma at 0.84/0.15 um) and the two tails (0.3 mV per mV, 20 mV sigma) dominate, and the
       pairs' gain halves at theta8.
     - Breaks threshold error.
     - One tail for both pairs, latch NMOS 4/1 um, pairs 4/2 um.
     - ``search`` at ss_cold and ss_hot, 30 samples (threshold_error).
   * - C2
     - Input common mode 50 mV off the taps' moves theta8 by about 60 mV (1.2 mV per mV).
     - Risks threshold error and model agreement.
     - Not changed: the pairs stay pseudo-differential for their range at +-525 mV. The
       string's taps and the bench's input share VCM, and the kick's common mode is balanced
       by the input gate capacitors. The loop filter's output common mode must equal VCM.
     - ``search`` at every corner with no mismatch (the taps' common-mode error is included).
   * - C3
     - The kick balance is tuned to the 0.5 pF per side of the bench's input; 2 pF per side
       moves theta8 by 8 mV.
     - Risks model agreement; an interface rule for the loop filter.
     - Stated as an interface rule: the quantizer's input is 20 kOhm and 0.5 pF per side,
       with 8 x 0.33 pF of gate capacitors inside the comparators.
     - Not run at other source loads.
   * - C4
     - The comparator's C0 on every tap could pull the taps in, if the string did not absorb it.
     - Breaks threshold error if so.
     - Wrong for this string: the tap is reset to its own fixed point through B (Eq. 13), so C0
       slows start-up but does not move the tap.
     - ``taps`` (offsets from (n/8)(0.3 V)) and ``startup``.
   * - C5
     - 1.018/1.085 = 0.938, so the first cut's thresholds moved 6.2 % toward zero, not 6.8 %.
     - Low.
     - Noted; the figures above keep the measured thresholds (+-489.25 mV at tt).
     - None needed.

Review of a leaner SR latch
---------------------------

The latches hold a quarter of the quantizer's transistors, and every whole-quantizer bench
costs in proportion to the transistor count. A 22-transistor latch was planned in place of the
32-transistor one: the inverted comparator outputs set a NAND latch directly, and DEC is the
exclusive OR of S and R (an AOI22 of the inputs and their inverses, then an inverter). Its plan
was reviewed before it was built, by a reviewer who read only the specification and that plan
and simulated the latch alone, driven by ideal sources. The latch was not changed; what the
reviewer found:

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - S = R a little below the input inverters' trip point (0.745 to 0.803 V at ss, 1.62 V,
       0 C; 0.706 to 0.791 V at ff, 1.62 V, 0 C) leaves SB and RB near VDD, so the AOI22 is
       not an exclusive OR and DEC goes to the rail. With a common-mode plateau there, every
       DEC rises before any comparator splits, STROBE ends and every latch keeps its last
       value. The plateau of about 0.7 V has 6 to 64 mV of margin to this window.
     - High.
     - Not built. The latch in use sets and resets only through SETB = NAND(SH, RB) and
       RSTB = NAND(RH, SB), which stay inactive while S and R are equal, and its DEC needs
       the latch to agree with the request.
     - The reviewer's DC sweep of the new latch (not kept). The ramp at every corner runs the
       latch in use.
   * - L2
     - DEC rises at a smaller split of S and R than the NAND latch needs to flip (0.06 against
       0.19 V at ff, 1.62 V, 0 C). With a slow symmetric split (a time constant of 3 ns or
       more at ff) STROBE can end before the latch flips, and T[k] keeps its old value.
     - Medium to high.
     - Not built, as L1. The reviewer's proposed fix, DEC as OAI22(SB, QB; RB, Q), still
       raises DEC for a gate delay when a common-mode rise above the trip point pulls SB low
       before RB has set QB high, in every latch at once.
     - As L1.
   * - L3
     - The AOI22 and the DEC inverter sit mid-rail during the common-mode rise, so a latch
       draws about twice the crowbar current of its input inverters (6.8 uA at 0.7 V, tt).
     - Low to medium.
     - Not built.
     - ``power`` at tt runs the latch in use.
   * - L4
     - S and R would each drive two gates, so the comparator's output edge and common-mode
       plateau would differ from the figures the plan relied on.
     - Low.
     - Not built.
     - ``comparator`` (decision_time) runs the latch in use as its load.
   * - L5
     - When DONE never comes, STROBE ends on the CLK edge that also reads T[k]; the new latch
       would enter Q = QB = 1 while S and R are both above its trip point and release it by a
       race.
     - Low.
     - Not built. The latch in use holds its state while S and R are equal.
     - Not run.

Review of the model landing
---------------------------

The design at 5ac3510 was read as netlists and run: a clean-clone CI, the power bench at ss_cold
and ff_hot, and ramps of the whole quantizer with the input's common mode and source moved off
the specified ones. A second reviewer then read the revised plan by hand calculation (H1 to
H5). Findings that the later power and input work takes up are marked as not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Whole quantizer at tt, input common mode at VCM - 30 to + 30 mV: theta8 moves from 591 to
       463 mV and theta5 from 91 to 63 mV (-2.1 and -0.47 mV per mV). At the outer thresholds
       the low gates are off and the comparator compares INP with REFP alone.
     - Risks threshold error for a loop filter whose common mode sits off VCM.
     - Measured and bounded, not removed: a search at VCM +- 25 mV with the model's SQNR as a
       project row, and the common-mode range in the datasheet.
     - The ``input`` bench (searches at VCM - 25 and + 25 mV) and the ``input_sqnr`` row at
       ss_cold, 88.93 dB at 14bf507 (1deed00 on main, ``doc/records.md``). The datasheet's
       Input section gives the shift per mV and the range from ``make input-range``.
   * - G2
     - Power on the drawn string: 0.426 uW at tt, 0.331 uW at ss_cold, 2.11 uW at ff_hot, where
       about 1.6 uW is static current.
     - Breaks the power row.
     - Circuit changes to the switches and the comparator's charge, and the static paths found
       and removed.
     - ``power`` at tt (met at 0.392 uW with the comparator's latch at 2/1 and 1/0.5 um) and
       the project row ``power_fast_hot`` (at most 1.0 uW at ff_hot, 0.672 uW after the
       latches' and the phase generator's off PMOS were lengthened, ``doc/records.md``). The
       0.34 uW aimed at is not reached: the project row ``power_margin`` holds it, on
       signoff/pending after three recorded attempts.
   * - G3
     - A two-core design machine: 296 CPU-minutes need about 150 minutes there, against CI's
       120.
     - No submission from such a machine lands.
     - The model fault reruns one model bench, the model bench's own searches and ramp cost
       less, and the searches start from taps at their ideal values (``doc/design_notes.md``,
       CI time).
     - ``.ci/run`` prints its wall time, core count and CPU minutes; one CI run pinned to two
       cores is recorded in ``doc/records.md``.
   * - G4
     - The model's kick is the search on the string less the search on ideal taps and the tap
       error, so the model's threshold equals the search on the string plus the shared-input
       term by construction.
     - Low.
     - Open: a kick predicted from the charge that the comparator draws at the strobe and the
       source's impedance.
     - Not covered. ``model_agreement`` tests the one-comparator search against the whole
       quantizer's ramp.
   * - G5
     - The input carries 8 x 0.43 pF of MIM per side against the specified 0.5 pF source.
     - Low for the quantizer, a cost for the modulator.
     - State it in the datasheet's ports table.
     - The datasheet's ports table states the load.
   * - G6
     - tt, source of 20 kOhm and 5 pF a side: theta8 at 495 mV against 527 mV.
     - Risks threshold error with a stiffer loop-filter output.
     - Measured and guarded with G1's bench.
     - The ``input`` bench's search with 625 fF a side, inside ``input_sqnr``.
   * - H1
     - Comparator 8 at ss_cold with its pairs on their own tails: beyond about 225 mV a pair is
       fully steered, so +-375 and +-525 mV follow the tails' mismatch.
     - High for that option.
     - The option was dropped; the four devices keep one tail.
     - ``circuits/cmp.spice``; the separate-tails run in ``doc/design_notes.md`` (25 to 29 mV
       sigma at +525 mV).
   * - H2
     - With one shared tail no sizing holds theta8 within 10 mV at VCM + 30 mV.
     - Medium.
     - The common-mode row is the model's SQNR with thresholds searched at VCM +- 25 mV.
     - ``input_sqnr``, as G1.
   * - H3
     - ff_hot: the phase generator draws 0.98 uW against about 0.26 uW of charge; the static
       part on VDD sits in the latches' off width.
     - Breaks a power row at ff_hot.
     - Split the static current by supply and block from a quiet PH1 window first.
     - The split at 3067b5c put 450 nA in the latches and 386 nA in the phase generator. The
       latches' off PMOS now have L = 0.25 um and draw 0.9 nA (4f061c2, 30a0e31 on main,
       ``doc/records.md``, output latch leakage). The phase generator's driver PMOS have
       L = 0.18 um, which leaves about 110 nA in PH1 and 20 nA in PH2 in its logic (7e8babe,
       phase generator leakage). Lengthening the logic PMOS as well broke start-up at ss_cold
       and is not used (``doc/design_notes.md``). ``power_fast_hot`` holds the total.
   * - H4
     - At 3.8 s a whole-quantizer cycle the rows cost about 200 CPU-minutes and 270 with the
       model fault; the levers named did not close a budget.
     - CI misses two cores.
     - A budget of runs times measured seconds per bench, before and after each change.
     - ``doc/records.md``, CI time budget.
   * - H5
     - The threshold budget had no common-mode line: 41 mV planned with 4 mV left.
     - Low.
     - A common-mode line of +-10 mV, random sigma cut to 4.6 mV, and the range measured by a
       recorded run with mismatch at VCM +- 10 mV.
     - ``make input-range``, recorded last at 529cb94: 34.75 and 36.25 mV worst of 30 samples at
       ss_cold at VCM - 10 and + 10 mV (``doc/records.md``).
