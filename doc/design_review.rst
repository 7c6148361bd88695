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

The table lists every finding on the plan with its fix and the run that
covers it. The results of R1 to R10 are those of the first cut (commit
3cc8efd), and the later rows of section 3 give the present figures where the
op-amp has changed since.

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

3. Findings on the first cut and on the revised op-amp
------------------------------------------------------

The first cut was reviewed by reading its netlists and by short runs of its
benches, and the revised op-amp plan by reading and hand calculation. The
results below are from CI's ``signoff run`` of commit 8a8a539, with the
extracted atalf_amp in both op-amp positions, unless a row names another
run. Schematic figures of commit 564876c are given where they differ.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 24 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R11
     - Compensation at the folding node passed cascode and load noise flat
       to 200 MHz, 609 uV at tt.
     - blocks noise
     - Miller C_c of 1.2 pF to the first-stage output through a 1 kOhm rppd,
       pair 64/0.5 um, first-stage current raised (design note 17). The
       noise bench weights the 1/f part in band, scales the capacitors
       once and reads the .noise components.
     - ``noise`` at 85 C: 278.3, 267.9 and 291.7 uV at tt, slow_cold and
       fast_hot (kT/C 133 to 147 uV; schematic 273.6, 263.7 and 286.4),
       shares of the schematic op-amp's noise A1's pair 45%, sinks 24%,
       cascodes 0.3%, loads 9%. Known-answer test of A1's input-noise DC gain in
       ``tests/test_noise.py``. Missed after three attempts, pending.
   * - R12
     - Fold sinks, cascodes and pair in triode at fast_hot, DC gain 28 dB.
     - blocks settle, gain
     - Sinks mirrored from a local cascoded diode at low density, cascode
       gate from a replica, pair well at VDD (note 18).
     - ``opamp_op``: DC gain at the end of a phase 73.1, 76.5 and 69.6 dB
       at tt, slow_cold and fast_hot, least VDS - VDSAT 63.7 mV (sinks),
       57.6 mV (sinks) and 63.7 mV (pair), read on a schematic replica held
       at the extracted cell's net levels (note 31). On the schematic
       (commit 1ee7409) 65.9, 60.9 and 54.8 mV. Read before the common mode
       had settled, fast_hot gave 44.5 mV (note 27).
   * - R13
     - Block benches retyped an old network.
     - false figures
     - settle and cmratio instantiate atalf_filter, loop holds atalf_scnet
       with atalf_amp and atalf_bias (note 11).
     - A search of ``benches/`` for cap_cmim finds only the next stage's
       C_IN and the vcm neighbours. Both op-amp positions hold the
       extracted atalf_amp in every bench (note 31).
   * - R14
     - The loop bench's operating point was not the switched one.
     - false figures
     - Held copies biased to the end-of-phase X and output CM of a short
       whole-filter run (notes 13 and 26).
     - DC gain of ``loop`` against ``opamp_op`` (worse position): 73.2
       against 73.1 dB at tt, 76.0 against 76.5 dB at slow_cold, 69.9
       against 69.6 dB at fast_hot, within 3 dB.
   * - R15
     - A2's sampled CM loop was never checked.
     - untested
     - ``cmratio`` kicks each CMFB in its own run (note 12).
     - Worst ratio 0.57, 0.86 and 0.54 at tt, slow_cold and fast_hot
       against 0.5 (schematic 1.28, 9.12 and 0.75). The gated op-amp's CM
       gain overshoots after a kick (note 24). Missed, pending. The zero
       start ends 25.3, 21.6 and 21.4 mV from VDD/2.
   * - R16
     - The settle bench started from a fallback operating point, and
       turn-on was not listed.
     - untested
     - A 0.25 us supply ramp, turn-on, the tail source's drop and C_c
       change printed in both positions. The extracted cell's devices
       cannot be probed, so the tail current of the schematic runs became
       the tail source's least source-drain voltage over the first 10 ns.
     - ``settle`` at tt: turn-on 43.9 / 48.3 ns (A1 / A2), tail source
       547 / 524 mV over the first 10 ns against 614 / 609 mV at the end,
       C_c change 145 / 140 mV over the off phase, X at 244 / 410 mV at
       turn-on. On the schematic the tail current reached 63% of its final
       value 10 ns after the edge.
   * - R17
     - CMFB offset 6.7 mV sigma and a systematic 35 mV.
     - blocks cm_mismatch
     - Weak-inversion pair, 2u/1u mirror units, 0.3u plate switches; the
       systematic part split into switch charge, amplifier gain and timing
       (notes 21 and 22).
     - ``cmfb_offset`` on 10 seeds at tt: 2.45 mV sigma. ``cm``: 24.5,
       20.3 and 20.6 mV worst of A1 and A2; on 10 seeds 36.6, 32.6 and
       32.3 mV worst (row 50 mV). On the schematic 6.2, 14.2 and 7.4 mV,
       and 15.6, 23.6 and 16.1 mV.
   * - R18
     - The planted cm fault was gross and aimed at a long bench.
     - weak fault
     - The C_CM unit re-rounded to 10.5 um in both the schematic and the
       layout, aimed at atalf_amp's own amp_cm row (note 30).
     - ``signoff run signoff/atalf_amp.toml``: clean amp_cm 27.4, 23.6 and
       23.7 mV, the fault caught. The patched copy reads 75.2 mV at tt
       (``signoff sim``, note 30).
   * - R19
     - Figures and plot were not tied to a run.
     - documents
     - Each table names its commit and run; the response plot was remade
       from the tt response run of CI's ``signoff run`` of commit 8a8a539.
     - README section 5.
   * - R20
     - THD was taken at 0.5 Vpp input, not output.
     - costs margin
     - Input raised to 0.53 Vpp, output swing printed, own row thd_swing.
     - ``tone``: 0.529, 0.531 and 0.529 Vpp at the output, THD -97.8,
       -73.3 and -74.3 dB (schematic -97.2, -92.5 and -90.6 dB, note 31).
   * - R21
     - No switch for a Miller C_c met the overdrive rule.
     - blocks settle
     - Every current path cut at a rail, V1 floats and follows the output
       through C_c (note 20).
     - ``settle``: C_c changes by 140 to 146 mV over the off phase, and
       restoring it through the first stage's CM loop keeps settling at
       49.9 / 52.2 ns (tt), 63.6 / 74.4 ns (slow_cold) and 33.2 / 48.6 ns
       (fast_hot); on the schematic 34.0 / 50.5, 47.1 / 60.4 and 35.3 /
       39.2 ns. Missed after three attempts (note 19), pending.
   * - R22
     - A2's tail is squeezed at turn-on at slow_cold.
     - costs margin
     - Headroom read at the end of the phase, turn-on printed.
     - ``settle`` at slow_cold: X at 219 / 392 mV at turn-on (A1 / A2),
       tail source 470 / 464 mV over the first 10 ns against 477 / 473 mV
       at the end, turn-on 41.8 / 18.1 ns.
   * - R23
     - The folding node's window for pair, sink and cascode.
     - blocks headroom
     - Replica of sink and cascode inside the cell (note 18).
     - ``opamp_op`` on 10 seeds at tt (commit 564876c, read 14 cycles
       after a 1 us ramp): least VDS - VDSAT 52.0 to 80.2 mV over the 20
       values (sigma 8.1 mV), always on a sink, DC gain 72.7 to 73.8 dB.
       The row has no seeds, so CI does not run this case.
   * - R24
     - Lower sink VDSAT raises the noise.
     - blocks noise
     - Loads in strong inversion, fold current two units.
     - ``noise``: n_f 2.2 to 2.3 from the shares above (budget 2).
   * - R25
     - The noise budget was set at tt, not at the capacitor corner.
     - costs margin
     - Budget stated at the worst corner.
     - ``noise``: worst 291.7 uV at fast_hot, where cap_cmim bcs has 10%
       less capacitance.

4. Corner crossings
-------------------

The block benches were run once at eight crossings of the specification's
ranges, outside CI, by ``make crossings`` on commit 1ee7409 (schematic).
Each crossing is a corner of ``sweeps/crossings.toml``: ss_hot (ss, 1.08 V,
85 C, wcs passives), ff_cold (ff, 1.32 V, -40 C, bcs), fast_hot_low (ff,
1.08 V, 85 C, bcs), slow_cold_high (ss, 1.32 V, -40 C, wcs), sf and fs (1.2 V,
27 C, typical passives), slow_cold_bcs (ss, 1.08 V, -40 C, bcs) and
fast_hot_wcs (ff, 1.32 V, 85 C, wcs). The table gives the worse of A1 and A2
where a bench prints both, and marks a miss with an asterisk.

.. table::

   ====================  ========  ========  ============  ==============  ========  ========  =============  ============
   row (limit)           ss_hot    ff_cold   fast_hot_low  slow_cold_high  sf        fs        slow_cold_bcs  fast_hot_wcs
   ====================  ========  ========  ============  ==============  ========  ========  =============  ============
   headroom (50 mV)      71.3      58.4      33.9 *        67.5            75.3      57.2      67.2           66.1
   DC gain (60 dB)       69.2      77.2      66.1          79.0            73.3      73.2      74.6           70.7
   overdrive (300 mV)    583       901       715           773             712       726       535            956
   settling (40 ns)      52.1 *    42.7 *    44.2 *        53.9 *          51.0 *    50.1 *    46.6 *         49.2 *
   CM at sampling (50)   11.9      5.0       5.0           5.0             4.9       6.3       8.0            5.5
   DM margin (45 deg)    61.1      57.0      62.9          56.1            60.1      59.5      54.3           63.9
   CM margin (45 deg)    66.6      71.3      65.1          71.6            68.5      69.9      65.1           73.0
   CM ratio (0.5)        3.14 *    0.87 *    0.75 *        4.94 *          2.68 *    1.13 *    0.80 *         6.56 *
   zero start (50 mV)    15.1      5.9       5.4           7.6             6.7       7.1       9.4            5.6
   start-up (4 uA)       9.41      9.50      13.37         6.77            9.75      9.51      7.84           11.16
   start-up ratio        0.996     0.988     0.999         0.975           0.992     0.990     0.994          0.993
   non-overlap (2 ns)    3.65      3.81      3.72          3.79            3.80      3.67      3.72           3.76
   phase delay (0.5 ns)  1.47      0.67      1.12          0.84            1.00      0.94      1.15           0.91
   ====================  ========  ========  ============  ==============  ========  ========  =============  ============

The divider (vcmdiv) holds vcm within 1 mV of VDD/2 at every crossing. The
settling and CM ratio misses are those of the three corners (pending). The
one new miss is the input pair's margin at fast_hot_low, 33.9 mV on A1's
pair, against 54.8 mV at fast_hot (1.32 V), both on the schematic. The
sweep was not run again with the extracted op-amp, on which opamp_op reads
63.7 mV at fast_hot. The cause has not been analysed yet. It is listed in ``signoff/pending`` as crossing_headroom and is
not mended.

5. Runs
-------

The results of section 3 come from CI's ``signoff run`` of commit 8a8a539
(``.ci/run`` in a fresh clone), with the extracted atalf_amp in both op-amp
positions and the other blocks from their schematics. Schematic figures,
the results of sections 2 and 4, and the runs that the rows name were made
by ``signoff sim signoff/atalf.toml BENCH --corner CORNER``, one bench at
one corner per run, on the commits named. The benches bias the op-amps from
the IP's own atalf_bias block.
