.. ============================================================================
.. design_review.rst : review findings on the plan and their runs
.. ============================================================================

ATALF design review
===================

1. Scope
--------

The plan was reviewed by reading and hand calculation, from the
specification and the plan alone, before any circuit was simulated. Each
finding below names its failing case, its severity, the fix taken into the
plan and the run that covers it. Results are from the schematic at the
corners named, made by the commands given in the last column.

2. Findings
-----------

The table lists every finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 24 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - The CMFB capacitors sampled the outputs while the op-amp was on, which
       made the CM loop positive and latched it at a rail from a 0 V start.
     - blocks
     - C_P, C_M and C_CM are reset while the op-amp is off and join the
       integrator input while it is on, so both CMFB paths invert.
     - ``cmratio`` at tt, slow_cold and fast_hot: worst ratio of successive
       CM errors after a +/-100 mV kick of cmc is 0.188, 0.177 and 0.263 (row
       cm_ratio, at most 0.5). From a 0 V start the loop ends 25.9, 28.5 and
       15.6 mV from VDD/2 (row cm_zero_start). The raw ratio of that start is
       1.11, 20.8 and 1.06, because the bias starts in the same run and its
       reference settles over about 15 cycles with cmc tracking it. ``cm``
       from a supply ramp: 34.9, 20.2 and 22.4 mV (row cm, at most 50 mV).
   * - R2
     - Switches at mid-rail nodes inside the op-amp had 0.03 V of overdrive
       at slow_cold.
     - blocks at slow_cold
     - C_c returns to the folding node through an NMOS near ground, and the
       load and tail are switched by series PMOS devices at VDD.
     - ``opamp_op``: smallest switch overdrive 434 mV at slow_cold, 539 mV at
       tt, 624 mV at fast_hot (row switch_overdrive, at least 300 mV). ``loop``
       and ``settle`` at slow_cold: see R4 and R5.
   * - R3
     - The op-amp turns on with its inputs above ground.
     - costs margin
     - Pair and tail sized for gates at +0.32 V at 1.08 V, turn-on printed.
     - ``settle`` at slow_cold: x common mode at turn-on is 323 mV (A1) and
       573 mV (A2), above the +0.32 V the plan assumed for A2, because C_12's
       switched plate floats and rises while o1 returns to VDD. Turn-on to
       within 50 mV of VDD/2 takes 36 ns and more (budget 8 ns), since the
       output CM rests 25 to 30 mV from VDD/2, but settling to 0.1% takes
       31 ns (row 40 ns). Tail current over the first 10 ns is not printed
       yet. Open.
   * - R4
     - The settling budget did not close at slow_cold.
     - blocks settle
     - GBW, gm2, turn-on and settling budgets restated at slow_cold.
     - ``settle``: 26.4 ns at tt and 31.0 ns at slow_cold, met. At fast_hot
       73.2 ns (A1) and 43.2 ns (A2) miss the 40 ns row, because the bias
       reference rises to 15.4 uA and the fold sinks enter triode (DC gain
       43 dB in ``loop``). Pending.
   * - R5
     - The second-pole budget left out C1 and the real loads.
     - costs margin
     - Per-position load table, C1 at most 0.4 pF, zero resistor on the
       second pole.
     - ``loop`` in both positions with the next stage's C_IN and wire loads:
       DM phase margin 82.7 to 84.5 deg at tt, 84.7 to 85.9 deg at
       slow_cold, 70.1 to 74.2 deg at fast_hot. CM phase margin 68.0 to
       72.1 deg. Rows loop_dm and loop_cm met.
   * - R6
     - The first-stage output level fought the pair's saturation.
     - blocks at fast_hot
     - Folded first stage keeps the pair's drains near 0.2 V.
     - ``opamp_op``: pair VSD - VDSAT is 249 mV at slow_cold, 45 mV at tt and
       -102 mV at fast_hot, and the DC gain (small signal) is 64.6, 61.8 and
       28.1 dB. Missed at fast_hot. ss hot and ff cold belong to the crossing
       sweep, not run yet.
   * - R7
     - The CM budget undercounted the CMFB offset.
     - minor
     - CMFB offset budget 10 mV 3 sigma, every unit its own instance.
     - ``cm`` with 10 seeds at each corner, in the CI run of ``signoff
       run``: worst 52.1 mV at tt, 39.2 mV at slow_cold and 41.6 mV at
       fast_hot, 2 of 60 values over 50 mV. The CMFB input offset is not
       printed beside err_mv yet. Pending.
   * - R8
     - The start-up row could pass a half-started bias.
     - minor
     - Read 5 us after the ramp with both amplifiers and CMFBs as load, own
       row on the ratio to a later reading.
     - ``startup`` with ramps of 0.1 and 100 us: 9.995 uA at tt, 6.126 uA at
       slow_cold, 15.41 uA at fast_hot, ratio to 50 us later 1.000 (rows
       startup and startup_ratio met).
   * - R9
     - The input's return to VDD had no timing.
     - blocks response rows
     - Input valid until 2 ns after phi2 falls, then a 2 ns edge through
       500 ohm.
     - ``response``: the differential input moves 1.2e-6 % (tt), 4.8e-8 % (slow_cold) and 5.6e-5 %
       (fast_hot) of the step
       between the sampling instant and the switch opening (row
       input_timing, at most 0.1%).
   * - R10
     - The power budget missed the switching currents.
     - minor
     - Budget recomputed at 0.80 mW.
     - ``tone`` at tt: 0.762 mW (row power, at most 1.0 mW). The clock
       buffers draw 28.9 uA against the 15 uA budget, because their stated
       loads alone take 25 uA.


3. Runs
-------

Every result above is from the schematic with estimated wire loads, made by
``signoff sim signoff/atalf.toml BENCH --corner CORNER`` with the circuits of
this revision, one bench at one corner per run. The benches bias the op-amps
from the IP's own atalf_bias block.
