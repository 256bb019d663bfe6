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
   the time points of the whole-circuit run. The levels bench sets ``xtrtol=7``, which
   keeps the usual truncation tolerance, and limits the step to 1 ns instead of the
   0.1 ns that the print step set.

1.3 Controller frames of 22 and 18 cycles in the whole-circuit run
   The co-simulated controller skipped cycles: a frame lasted 22 cycles, the next 18.
   The clock's analog-to-digital bridge had separate low and high thresholds, so a time
   point inside the 0.2 ns edge gave an unknown clock, and Verilog counts both 0 to x and
   x to 1 as rising edges. Whether a time point fell inside the edge depended on the step
   size, so the fault came and went with the step limit. The bridges now have one
   threshold at half the supply, which has no unknown state.
