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
     - ``ramp`` at every corner; ramp transitions against search thresholds at tt (recorded);
       shared-input search against the one-eighth share (S1, recorded).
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
     - ``search`` at ss_cold (threshold_error, pending); the taps bench at ss_cold with B2's
       excursion during the strobe (recorded: 6.5 mV against 1 mV with the double-tail
       comparator's kick, open).
   * - R4
     - n = 1 and n = 7 taps with equal switch and wire parasitics on every B node. Cb1/Cb2 is
       then not C1/C2 and the fixed point moves 1.5 to 4 mV.
     - Risks threshold error and model agreement.
     - Switch and dummy widths in the ratio n : (8 - n), bottom-plate parasitic in proportion
       to the units.
     - ``taps`` prints each tap's offset from (n/8)(0.3 V); model agreement when the model is
       built.
   * - R5
     - tt ramp whose samples fall exactly on the thresholds, so each transition follows the
       sign of a sub-millivolt error.
     - False pass or fail of model agreement.
     - The ramp's strobes fall 2.5 mV off every ideal threshold.
     - ``ramp``; the model's bracket tests come with the model (pending).
   * - R6
     - ss_hot, a search step stops with "timestep too small" and the failed measure keeps the
       previous step's value.
     - False pass of threshold error and SQNR.
     - Each step's decision is rebuilt from which comparator output fired in that step's
       strobe. A step without exactly one fresh decision, a short transient or any ngspice
       error makes the search exit non-zero.
     - pytest: a log aborting at a search step, a stale decision and a truncated raw file
       all fail.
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
     - CI wall time printed by ``.ci/run``; seconds per simulated cycle (recorded).
   * - S1
     - Input held near +525 mV. Comparators 1 to 7 decide first with 150 to 1050 mV of
       overdrive and kick the shared input while comparator 8 is still deciding. The
       one-eighth-share search cannot see this.
     - Risks threshold error.
     - Not fixed yet. The case holds: at tt the shared-input bisection puts theta8 8.5 mV
       from the one-eighth-share search (theta5 1.5 mV), against 3 mV. The cure is a smaller kick
       from the comparator, and the search row keeps the one-eighth share until then.
     - Recorded run (``doc/records.md``); listed on signoff/pending as shared_input_search.
   * - S2
     - The comparator outputs reset low. An active-low latch would see both inputs active at
       every reset and read 11111111 at the falling edge of CLK.
     - Breaks every code read at CLK falling.
     - The output latch is set only when one comparator output reads high and the other low,
       so the reset level (both low) is its inactive level. The ramp reads T at the falling
       edge of CLK.
     - ``ramp`` reads T at CLK falling at every corner.
