.. ------------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their cover
.. ------------------------------------------------------------------------------

Design review
=============

1 Findings
----------

The plan was reviewed twice before design work, by reviewers outside it, with hand
arithmetic and the loop equations. Each finding below gives the failing case, its
severity, the fix and the run that covers it here. A run named as pending in
``signoff/pending`` has not yet shown the case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - R1
     - A switch across Cf resets it to 0 V instead of VCM - VCMI, so the PMOS pair is off
       at ss_cold for 5 to 16 cycles and every frame fails.
     - blocks the every-corner rows
     - Reset switches the summing-node plates to VCMI and the output plates to VCM, the
       VCMI side opening first. No switch lies across a capacitor.
     - ``levels`` at ss_cold; rows ``int1_startup`` and ``int2_startup``.
   * - R2
     - One count of K was 3.08 LSB14 with 19 weighted decisions, so one count of
       disagreement failed the 3 LSB agreement row.
     - blocks the agreement row
     - INT2 integrates a2 w[20] in the feed-forward-open cycle, so every decision counts
       (one count 2.79 LSB14); levels sit at ideal bin centres.
     - ``tests/test_word.py`` (every K), ``tests/test_loop.py``; ``levels`` prints the
       ideal and measured K of each level.
   * - R3
     - The DAC switched 1.5 ns after the strobe, before a slow decision had settled.
     - degrades margin
     - phi2d at least 3 ns after the strobe, break-before-make in the DAC unit.
     - Rows ``strobe_margin`` (``clocks``) and ``dac_timing``, at every corner at
       -40, 27 and 125 C.
   * - R4
     - The residue overran the divided-by-four range near 0.88 FS and overload was
       silent.
     - blocks code rows in mismatch runs
     - A second decision against thresholds shifted by four units; OVR beyond it.
     - Rows ``overload_flag``, ``overload_clear`` and ``overload_recovery`` (a 1.05 FS
       frame followed by the level nearest mid-scale, against the same level from reset,
       in ``levels`` at every corner); the recovery row misses by one count at tt and stands
       in ``signoff/pending``. The model sweep waits for the model.
   * - R5
     - DAC unit mismatch leaves the fixed-seed SNDR row to chance.
     - degrades margin
     - A slot for a data-weighted-averaging rotator is reserved in the unit-select path.
     - pending with the model.
   * - R6
     - An NMOS comparator pair at VCM could not reach 2.5 mV of offset at y.
     - degrades margin
     - The comparator side resets to VCMI and the preamplifier has a PMOS pair.
     - ``slice_offset`` (30 fixed seeds, residue mode).
   * - R7
     - At 1.08 V y may rise only 0.18 V per side, leaving 11 mV with offsets.
     - degrades margin
     - OTA2 keeps its gain over +-0.15 V per side at 1.08 V.
     - ``ota2_loop`` (gain_swing_db).
   * - R8
     - Nine frames of the whole circuit would take 26 to 55 minutes a corner.
     - blocks the CI time aim
     - Four two-frame runs side by side, few clock-generator stages, few saved nodes.
     - ``levels`` prints the CPU seconds of its slowest run. A run takes 1500 to 2000 s
       against 12 minutes, so the budget is missed and listed (``run_time``).

2 Cases from the second review
------------------------------

A second review of the plan gave five more cases. Each was checked with the shortest
run that shows it, and the table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - C1
     - The eight levels at evenly spaced bin centres all leave a residue of 0.375 DELTA
       in the ideal loop, so the second residue decision never runs on transistors and a
       swapped shift direction passes every row.
     - hides a fault
     - The levels at +-0.643 FS moved to bin centres between 0.85 and 0.9 FS whose ideal
       residue is 0.875 DELTA (c = 7 and 0), first +-0.8855 FS, then +-0.8923 FS, whose
       decisions lie farthest from any threshold. On transistors at tt both pairs gave
       their ideal K through another decision sequence that ended with c = 4 and 3
       (``doc/failures.rst`` 1.6). ``flash_codes`` steps y across every threshold of
       both shifted modes on transistors, with UP high and low, so a swapped shift
       direction gives wrong codes there.
     - Row ``flash_codes`` (no wrong code; met at tt and ff_hot, missed at ss_cold);
       row ``second_decisions`` (at least 2 levels with c = 0 or 7) stands in
       ``signoff/pending``.
   * - C2
     - The shift direction UP is registered one edge after the first residue decision, while
       the slices would need it in phase 2 of that same cycle.
     - wrong word near full scale
     - Already handled by the slice design: a slice samples VCM and the resting reference
       lines in phase 2 and applies its thresholds only in phase 1, so UP is needed from
       phase 1 of cycle 23, one edge after the decision.
     - Row ``flash_codes`` checks the shifted thresholds with UP held high and low. The
       timing of UP in cycles 22 and 23 runs on transistors only in a frame that ends with
       c = 0 or 7, which no level does yet (C1).
   * - C3
     - Both phase-margin benches measured only the integrating phase, where beta/C is about
       half of that in the other phase.
     - hides a stability fault
     - ``ota1_loop`` and ``ota2_loop`` measure both phases with the capacitors of each and
       print the lower margin as ``pm_deg``.
     - ``ota1_loop``, ``ota2_loop``. OTA1 has 55 deg in phase 1 at ss_cold, which stands
       in ``signoff/pending``.
   * - C4
     - The ideal loop overflows at 0.98 FS: the residue passes 2 DELTA and the word is
       5.2 LSB14 low, and between 0.98 and 1.0 FS the error reaches 92 LSB14.
     - blocks the top 2 % of full scale
     - Still open. The fix (a DAC one ninth larger with that part on VCM, so that full scale is
       0.9 of the DAC range) changes the scaling of the whole loop.
     - Row ``ideal_range`` (worst ideal error over +-1.0 FS, at most 2 LSB14) fails and
       stands in ``signoff/pending``.
   * - C5
     - Controls change on the CLK edge that ends phase 2, in no defined order with the
       phase.
     - wrong thresholds or charge with a fast controller
     - ``switch_driver`` holds every control, UP included, in a latch that is transparent
       only while phi2 is low.
     - ``clocks`` and the frame check of the switch driver. The runs with the routed
       controller's delays wait for the controller flow.

3 Findings on the first cut
---------------------------

The first cut on transistors was reviewed as a whole circuit, with a frame at tt, block
decks at the slow corners and a profile of the whole-circuit transient. D6, D9 and F1
below concern the cost and the completion of the simulations and are closed or measured
here, and D4 is measured. The others (D1 to D3, D5, D7, D8) and the later ones on the
plan's changes (F2 to F4) belong to the corner and range work and are not taken up in this
table yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - D4
     - ``int1_step`` uses ideal phases. Driven by clock_gen and switch_driver, INT1 settles
       in 38.5 and 27.2 ns at ss_cold, -40 and 27 C. The first frame after power-up there
       misses conversion by 14 LSB14.
     - blocks int1_settling, conversion
     - not built
     - ``signoff/pending``
   * - D6
     - A 13-cycle window at tt cost 515 CPU-s, 86 % of it device evaluation, and the
       clean-clone CI took 6326 and 7150 s against a limit of 7200 s.
     - blocks every landing that adds a bench
     - The overload pair rides in ``levels`` (five runs a corner instead of six), no run
       is retried, the simulator options are set once in ``[spice]`` with KLU, and the
       start-up deck takes a 1 ns step limit. Tolerances that would meet 12 CPU-s a cycle
       move y by 0.15 to 2 mV against the reference, so they are not used; fewer device
       evaluations in the flash are the next step.
     - ``levels.cpu_per_cycle_s`` at every corner from the clean-clone CI run (17.2 to
       18.4 CPU-s a cycle, CI 2871 s and 22,365 CPU-s), and each bench's CPU in the
       README. The budget is missed and stands as ``run_time`` in ``signoff/pending``.
   * - D9
     - Two-frame runs under looser tolerances stop with "timestep too small" at phi2d's
       rise, 1.8 ns after a CLK rise, or inside the supply ramp.
     - blocks the CI budget
     - Each stop is a NaN returned by the PSP model on a device at a net with only junction
       capacitance, and ngspice then restarts every smaller step from that NaN
       (``doc/failures.rst`` 1.9). Every net carries at least 1 fF (``cshunt``), and the
       retry is gone.
     - All fifteen ``levels`` runs at tt, ss_cold and ff_hot of the CI run completed;
       ``make options-check`` (a level pair against the reference options at tt and
       ss_cold) passes with 0.6 / 1.9 uV of w and 3.6 / 14.6 uV of y.
   * - F1
     - One bootstrap per mid-rail switch would add 35 to 57 % of devices and break the
       CPU budget.
     - blocks the CI budget
     - Shared bootstraps, about ten, when the mid-rail switches are built; not built yet.
     - The device count (1047 PSP devices, 223 MIM capacitors) and ``levels.cpu_per_cycle_s``
       at tt and ss_cold before the bootstraps, in the README, to compare them against.
