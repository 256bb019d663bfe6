.. ------------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ------------------------------------------------------------------------------

Design failures
===============

Each failure below was met while the first cut was built. It gives what was seen,
its cause and the fix now in the design or the benches.

1 Whole converter
-----------------

1.1 No operating point for the whole circuit
   ngspice found no operating point for the converter with the controller
   co-simulated: gmin and source stepping failed and the transient operating point
   stopped at "timestep too small". The latches, the floating summing nodes and the
   event-driven controller leave the DC problem without a unique answer. The levels
   bench now starts from ``uic`` with every source ramped from zero in 5 ns and the
   controller held in reset for the first two cycles.

1.2 Twice the time points with the controller in the deck
   Any XSPICE instance makes ngspice lower ``trtol`` from 7 to 1, which about doubled
   the time points of the whole-circuit run. ``xtrtol=7`` in ``[spice]`` keeps the usual
   truncation tolerance, and the levels deck limits the step to 1 ns instead of the
   0.1 ns that the print step set.

1.3 Controller frames of 22 and 18 cycles in the whole-circuit run
   The co-simulated controller skipped cycles: a frame lasted 22 cycles, the next 18.
   The clock's analog-to-digital bridge had separate low and high thresholds, so a time
   point inside the 0.2 ns edge gave an unknown clock, and Verilog counts both 0 to x and
   x to 1 as rising edges. Whether a time point fell inside the edge depended on the step
   size, so the fault came and went with the step limit. The bridges now have one
   threshold at half the supply, which has no unknown state.

1.4 Whole-circuit start-up not settled at the first frame
   In the first whole-circuit runs the first integration cycles moved w by 4 mV and 31 mV
   where 7 mV was due, while the output common modes of both integrators were still
   moving by up to 80 mV. Every node started at zero and three reset cycles did not
   settle VCMI (2.7 pF charged from 20 uA) and the CMFB capacitors. The levels deck now
   starts the integrator, CMFB and bias nodes near their settled values.

1.5 Timestep too small with a looser tolerance
   A trial of the levels deck with ``reltol=1e-3`` ran twice as fast, but two of four runs
   stopped with "timestep too small" (one during the supply ramp, one at 1.13 us). The
   benches keep ``reltol=1e-4``.

1.6 Outer levels converted through another decision path (open)
   The levels with an ideal residue of 0.875 DELTA, chosen so that the first residue
   count is 0 or 7, reached their ideal K on transistors at tt but with c = 4 and 3: the
   decision sequence parted from the ideal one near the end of the frame and the
   residue came out one DELTA lower in magnitude. The first pair (+-0.8855 FS) had a
   decision 0.1 mV from a threshold. The second pair (+-0.8923 FS, the bins between
   0.85 and 0.9 FS whose decisions lie farthest from any threshold, 2.9 mV) parted in
   cycle 19, where the ideal y lies 5.1 mV under the 2 DELTA threshold: on transistors y
   runs at least 4.7 % above the ideal loop against the coarse thresholds there. The
   ideal loop with y scaled by 1.04 gives no bin between 0.85 and 0.9 FS whose first
   count stays at 0 or 7. The cause of the excess in y is not yet found; the row
   ``second_decisions`` stands in ``signoff/pending``. With the wire load and options of
   1.9 and 5.5 both outer levels reach c = 0 or 7 at tt, but not at ss_cold and ff_hot.

1.7 Timestep too small at ss_cold in the last cycle of a frame
   One of the four levels runs at ss_cold stopped with "timestep too small" at 2.127 us,
   3.7 ns after the CLK fall of the last cycle of its second frame; the other three
   finished. The same deck with the step limit lowered from 1 ns to 0.9 ns ran through,
   and for a time such a run was run once more with that limit. The retry hid the cause
   (1.9) and is gone: a run that stops is a failed bench.

1.8 Mid-scale word off after an overload frame (open)
   The overload bench converts a mid-scale level, 1.05 FS, then the mid-scale level
   again (since 5.4 in two runs: the level from reset, and the overload frame followed
   by the level). At ff_hot the two mid-scale words are equal. At tt the second gave K = 3323
   (DOUT 1057) against 3322 (DOUT 1055); its decisions part from the first frame's in
   cycle 3, so some node still differs at the start of that frame. At ss_cold the frame
   after the overload starts with coarse counts 7, 7, 4, 1 and gives DOUT 1698 against
   1060: the integrators, driven into their rails through the overload frame, are far
   from their reset state after the one reset cycle. Their reset switches are the
   transmission gates of failure 2.7, which are 35 to 59 kohm at ss_cold. The row
   ``overload_recovery`` stands in ``signoff/pending``. These words are from the
   three-frame runs of 2026-12-20; the two runs side by side gave 2, 633 and 0 LSB14 at
   tt, ss_cold and ff_hot. The overload pair now rides in ``levels`` as its fifth run, with
   the level nearest mid-scale (-0.1027 V) after 1.05 FS, against the fourth run's word of
   that level from reset. In the CI run of 2026-12-21 that gives 3, 643 and 0 LSB14: at tt
   K = 2567 against 2566.

1.9 Every time-step stop is a NaN from the transistor model
   Under looser options the levels runs stopped with "timestep too small ... cause
   unrecorded", mostly 22.5 to 23.8 ns after a CLK rise, at phi2d's rise, some 1.8 ns
   after it and some inside the supply ramp. Short decks that stop early reproduce it:
   gear with reltol 1e-3 and KLU at ss_cold (first level pair, 189.33 ns, 1.8 ns after a
   CLK rise), trap with reltol 1e-3 at ss_cold (2.89 ns) and trap with reltol 1e-4 at tt
   (293.46 ns). With ``set ngdebug`` each run reports node ``vdd`` as NaN on every try.
   Run under gdb with the invalid-operation trap unmasked, each stops inside the PSP
   model's evaluation, on devices of the flash: the NMOS of the unloaded QB inverter of
   slice 6's SR latch, the NMOS beside the stack node of the same latch's reset NAND,
   slice 6's PMOS that resets a threshold plate to VCM, and NMOS and PMOS of the
   reference-line drivers and decoders. One later stop named OTA2's output PMOS.

   The devices named sit on nets with only a femtofarad or so of junction capacitance,
   such as a node between two series devices or an output that drives nothing. The likely
   mechanism, not traced to the iterate itself, is a Newton update in a step across an
   edge that puts such a terminal far outside the rails, where the PSP equations give no
   number. As the source of ngspice's
   OSDI interface reads, each device is then evaluated at the last iterate
   (``prev_solve`` is ``CKTrhsOld``), not at a prediction from the accepted points, so
   every smaller step starts from the NaN and fails too. That is why no iteration limit
   moved a stop. Nets of a real layout carry wire capacitance, and the schematic had none
   on these.

   Every net now carries at least 1 fF to ground (``cshunt=1e-15`` in ``[spice]``, so in
   every bench), the estimated wire load of the smallest nets. Gear with reltol 1e-3,
   ``xtrtol=3`` and KLU stopped in three of five levels runs at ss_cold without it (the
   other two were ended by hand), and finished all seven runs (five at ss_cold, two at tt)
   with it, with the same K. With ``xtrtol=7`` and reltol 1e-3 it still stopped in two of
   five runs at ss_cold (6.27 ns, 83.4 ns), so the load makes a stop rarer, not
   impossible, and the step size still counts. The chosen options keep the reference
   tolerances (section 5.5), under which all fifteen ``levels`` runs of the CI run of
   commit 25a74dd and the four runs of ``make options-check`` completed.

   The retry of 1.7 is gone. The SR latches, the comparators' release lines and the DAC
   selects still resolve from the supply ramp with no defined start; no run with the
   chosen options has stopped there, and the first strobe sets every latch before a frame
   begins.

1.10 Frames at ss_cold that depend on what came before (open)
   The ``levels`` bench gave 114.2 LSB14 of ``conversion`` at ss_cold, within the row,
   and 97.1 LSB14 of ``linearity``. Each of its runs starts from initialised integrator
   and CMFB nodes (1.4) and converts only its own pair, so it never showed a first frame
   after power-up or a frame after a distant level. The power-up run of README 2.1,
   on the circuit of commit 8044722, showed both. The first frame at -0.7199 V read
   K 362 against 298, 178 LSB14 against the row's 164. The level +0.5280 V read 42 counts
   low after power-up and 9 high after -0.3079 V, and -0.3079 V read 10 and 59 counts
   high in the same two cases. Over these frames the endpoint error after the fit is
   218 LSB14.

   The causes are two failures already open at ss_cold: the first integrator does not
   settle within its phase (2.8), and the integrators are not back at their reset state
   when a frame starts (1.8, 2.7). Their fixes are this failure's fix. A bench that
   converts a first frame after power-up and frames after distant levels is not built
   yet, and ``conversion_ss_cold`` stands in ``signoff/pending``.

2 First integrator and OTA
--------------------------

2.1 Wrong currents from wide single fingers
   A mirror drawn as one 88 um finger passed 1.4 uA instead of 220 uA in the kit model.
   Single fingers wider than about 10 um behave so; every wide device now has fingers of
   4 to 5 um.

2.2 Cascode cut off while slewing
   INT1 took 19 ns to settle because the output branch (70 uA) was below half the tail
   (110 uA per side), so the cascode cut off and the gain booster saturated. The branch
   current is now at least half the tail, and the booster runs at 6.7 uA, not 3.3 uA,
   which had left a 2 ns tail.

2.3 CMFB swamped by the current-sink gates
   With the CMFB driving the whole current sink, 1.2 pF of gate capacitance swamped
   38 fF sense capacitors and the output common mode sat at 1.15 V. The sink is split
   (16 fingers on a replica bias, 4 on the CMFB line) and the sense capacitors are 75 fF.

2.4 Common-mode offset from the sink replica
   The replica that biases the sinks ran at other drain voltages than the sinks, which
   left 20 to 30 mV of output common-mode offset. It is cascoded, has an input-pair-like
   device at VCMI, and is 2 % narrower.

2.5 Charge injection onto the CMFB line
   The enlarged CMFB switch put a 44 mV common-mode step into phase 2. A half-size dummy
   switch cancels it.

2.6 Loop-gain bench errors
   A 1 Tohm bleed resistor let gate leakage pull the summing nodes to 0.85 V, the bleed
   made a false crossing near 2 Hz, and a voltage-only loop break read the phase-1
   margin too high (119 deg against 85 deg). The benches use 10 Mohm bleeds, take the
   last crossing, and inject voltage and current at one break (Middlebrook).

2.7 Transmission gates near 0.6 V at ss_cold (open)
   The unit transmission gate (1 um and 2 um at minimum length) measures 5 kohm at 0.6 V
   at tt but 35 to 59 kohm at ss, 1.08 V, -40 C, where neither device is well on. The
   integrator output resets do not finish in one phase there, INT2's start-up common mode
   is 39 mV off, the phase-1 load of OTA1 fades and its margin falls to 55 deg. Wider or
   boosted switches are the fix; the rows stand in ``signoff/pending``.

2.8 First integrator not settled within its phase at ss_cold (open)
   ``int1_step`` gave 18.13, 17.42 and 18.20 ns at ss_cold at -40, 27 and 125 C, so the
   miss was listed at 125 C. The bench drives the integrator's switches from ideal pulse
   sources and starts the CMFB lines at their ideal values. With the modulator's own
   clock_gen and switch_driver driving it, integrator 2 and the flash as load, a step of
   0.217 V (the bench's is about 0.42 V) and the settled value read from a phase 2 made
   40 ns longer, the integrator took 38.5 and
   27.2 ns at -40 and 27 C and 17.4 ns at 125 C (README 2.2). At -40 C w is still 11 %
   short of its step when the 24 MHz phase ends, 16.3 ns after dac_phi2d. At tt and
   -40 C it took 15.9 ns against the bench's 9.34 ns.

   Which difference between the bench and the driven integrator costs the time is not
   yet measured. ``int1_step`` is to take its phases from clock_gen and switch_driver
   and its final value from a long phase (design review D4); it does not yet. The row
   ``int1_settling`` stands in ``signoff/pending`` with the driven figures.

3 Flash
-------

3.1 Input pair sized on a wrong gate-capacitance reading
   The input pair was first sized (32/2 um) on a capacitance read with the source
   following the gate, which hides Cgs. The real load was 530 fF and the C_in share of
   the comparator node fell to 0.22. Read differentially with the tail at AC ground, the
   pair became 16/0.5 um and the share is 0.52.

3.2 Preamplifier starving the latch
   Wide diode loads gave a 0.445 V output and a gain of 4, which left the NMOS latch
   inputs nearly off. Loads of 4 um length with cross-coupling of 0.6 give 0.56 V and a
   gain of 6.6.

3.3 Latch offset from its reset devices
   A per-device sensitivity run gave 3.4 mV at the comparator input from the reset PMOS:
   they switched on the same edge as the tail, and charge dumped at their opening lifted
   the latch nodes 120 mV above vdd. The resets are now minimum size and open one
   long-channel inverter delay before the tail closes, which gave 1.35 mV.

3.4 Hysteresis from the SR latch
   The NAND inputs load the comparator outputs by an amount that depends on the latch
   state, which gave 1.8 mV of hysteresis at y. Two inverters inside the comparator now
   isolate the latch, and the effect is under 1 uV.

3.5 Duplicate device names
   Two gates of the threshold generator produced the same device name and ngspice
   stopped. The generator now refuses repeated names.

3.6 Flash codes compressed at ss_cold (open)
   At ss_cold, with y 2 mV either side of each threshold, 29 of 56 codes were wrong:
   in every mode the count is one low just above a positive threshold and one high just
   below a negative one, as if y reached the slices 2 to 4 % short. At tt and ff_hot no
   code is wrong. The slices sample y and the reference lines through the transmission
   gates of failure 2.7, which are 35 to 59 kohm there; a run with wider switches has not
   yet been made. The row ``flash_codes`` stands in ``signoff/pending``.

3.7 No decision at 0.5 mV past the ideal threshold at ss_cold
   The DAC-timing bench put y 0.5 mV past the ideal threshold and found no decision at
   ss_cold at -40 C and 27 C: the slice's own trip point lies 0.66 and 0.63 mV past it
   there. The bench now finds the trip point by bisection (12 runs over +-8 mV) and runs
   the slow case 0.5 mV past it, so that the case is a slow decision at every corner.

4 Clock generator and switch driver
-----------------------------------

4.1 Strobe to phi2d below 3 ns away from the corner temperatures
   The first delay used long-channel MOS and moved with temperature: 2.02 ns at ff and
   -40 C, and phi2d only 15.8 ns wide at ss and 125 C. The delays are now rppd resistors
   and MIM capacitors, with a ramp that falls fast and recovers slowly so that the slow
   corner starts lower; strobe to phi2d is 3.50 to 4.08 ns at all nine corner and
   temperature pairs.

4.2 Break-before-make not guaranteed in the feed-forward switches
   Gating each feed-forward switch on the other's control let the PMOS of one gate
   overlap the other switch by one stage. Each now waits for the other's complement,
   its last edge, with the waiting input on the strong device.

4.3 Latch keeper winning against the input
   A 0.3/0.3 um keeper held ffo at -40 C. The keeper is 0.15/0.5 um and the input PMOS
   1 um.

4.4 Slow threshold reading of the delay ramp
   A NAND reading the slow ramp added 1.5 ns at ss and -40 C, where both devices are
   barely on at mid-rail. A lightly loaded inverter now reads the ramp.

5 Controller and benches
------------------------

5.1 VALID checked too early in the word test
   The word test first checked VALID before it had counted the frame as finished. The
   frame count now moves before the edge that ends the frame.

5.2 Bench measures that never ran
   ``{vddd}`` cannot be read inside ``.control``, and ``>`` in a ``let`` expression is
   taken as output redirection. The benches pass such values with ``.csparam`` and use
   ``gt``.

5.3 A row on a deck without vdd
   The clean-clone CI run of this configuration stopped the sign-off step with a
   configuration error: the row ``strobe_margin`` reads the clocks deck, which feeds the
   clock generator and switch driver from ``{vddd}`` alone and never uses ``{vdd}``, and
   signoff asks for that to be said in the row. The row now gives it as its reason.

5.4 CI past its time limit
   The CI run after 5.3 stopped at CI's limit of 7200 s, and the sign-off step of the
   run before had taken 7676 s. Its simulations need about 48,000 CPU seconds, half of
   them in the twelve two-frame ``levels`` runs, and the three-frame ``overload`` run
   started only when the first benches had finished, then ran alone for about
   45 minutes. A profile of the first ten cycles of a two-frame run (``.option acct``,
   tt, one core) gave 290 s, 86 % of it in device evaluation, at 6484 time points that
   crowd within 3 ns of the clock edges. A two-frame run so takes about 1500 s of one
   core, where the plan allows 12 minutes.

   Looser tolerances were tried on those ten cycles and in full runs at the three
   corners. reltol 1e-3 took 0.46 of the CPU, but 8 of 12 full runs stopped on
   "timestep too small", one of them twice at 3.8 ns. A truncation-error factor (xtrtol)
   of 50 took 0.62 of the CPU with w and y within 13 uV of the run at 7, but 7 of
   18 full runs stopped on the time step, all between 22.3 and 23.1 ns after a rising
   clock edge, near the end of phi2d, 3.5 to 4 ns after the strobe, where the stop of
   1.7 also fell. Rerunning those at 7 costs
   more than the factor saves, so neither was kept, and the cause of the stops at that
   edge is not yet found.

   What was changed instead: ``overload`` runs its reference frame and the overload pair
   side by side and is listed right after ``levels``, so its longest run is two frames
   and starts with the others. The trip-point search of ``dac_timing`` takes 8 halvings
   (62.5 uV) instead of 12, and ``slice_offset`` searches the residue threshold alone,
   the one that its row reads. The coarse-mode offset is no longer printed. The time
   budget of the plan stays unmet and is listed in ``signoff/pending``.

   The clean-clone CI run of that change took 7150 s and 47,980 s of CPU. signoff
   started the benches in the order of the rows that read them, eight at a time, and
   ``overload``, whose rows stood last, started after about 85 minutes and was the
   only bench running for the last 25 (a separate start-up run outside CI shared the
   machine for 7 of them). Its rows now come first among the project's rows, then those of
   ``dac_timing`` and ``flash_codes``.

5.5 Tolerances that meet the CPU budget move y
   With the wire load of 1.9 in place, the first level pair was converted at tt and
   ss_cold under several options and compared at every phase end with the reference
   (gear, reltol 1e-4, ``xtrtol=7``, the same wire load). The table gives the largest
   differences of w and y and the CPU of each two-frame run, with eight runs sharing the
   eight cores. Every run gave the same K.

   ====================================  ===============  ===============  ===================
   options                               w, tt / ss_cold  y, tt / ss_cold  CPU-s, tt / ss_cold
   ====================================  ===============  ===============  ===================
   reference with KLU                    0.6 / 1.9 uV     3.6 / 14.6 uV    895 / 974
   gear, reltol 2e-4, ``xtrtol=7``, KLU  24 / 133 uV      148 / 789 uV     737 / 770
   gear, reltol 1e-3, ``xtrtol=3``, KLU  93 / 315 uV      562 / 2051 uV    561 / 573
   ====================================  ===============  ===============  ===================

   Without the wire load in either run, gear with reltol 1e-3 and trtol 1 came within 11 / 49 uV of w
   and 52 / 296 uV of y of the reference and took 721 / 778 CPU-s. The differences grow
   through each frame: w drifts by about 1 uV a cycle and y, which integrates w twice,
   follows. At ss_cold y is still moving at the phase ends, so a small shift of an edge
   shows there as well. Against a residue step of 14.3 mV at y, 2 mV would let a residue
   count part from the reference. The benches therefore keep the reference tolerances
   with KLU, which takes about 17 to 18 CPU-s a simulated cycle against the 12 of the
   plan, and the budget stands in ``signoff/pending`` as ``run_time``. Fewer device
   evaluations (the flash holds 532 of the 1047 PSP devices) are the remaining way to it.

   The clean-clone CI run of commit 25a74dd, with the overload pair in ``levels``, no
   retry, KLU, the wire load and a 1 ns step limit in ``startup``, took 2871 s of wall
   time and 22,365 s of CPU, 62 % of it in the fifteen ``levels`` runs, against 7150 s
   and 47,980 s before.
