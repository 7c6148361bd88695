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
benches, and the revised op-amp plan by reading and hand calculation. Where
the revision of section 4 has moved a figure, section 4 gives the present
one. The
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

4. Findings on the corners, the drawn op-amp and the model
----------------------------------------------------------

The landed design of commit 4553ef4 was reviewed from its CI run and its
settle deck, rerun with V1, the folding node and C_c saved, and the revised
plan once more by reading and hand calculation. The results below are from
CI's ``signoff run`` of commit 2314335 with the extracted atalf_amp in both
positions unless a row names another run. CI's run of commit c6499f5
repeats every one of them and adds the own rows turnon_x and turnon_pair
of R35. Design notes 36 to 47 hold the attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 24 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R26
     - C_c lost its common-mode charge at every turn-on, and only the CM
       loop (6 to 9 MHz) restored it, which set the settle row.
     - blocks settle, cm_ratio
     - Early tail, local delay cut to 7 kOhm, 50 fF kick on the sink gate
       (design note 37). Four other candidates compared at slow_cold. Sink
       switches at the drains were tried later and made it worse (note 45).
     - ``settle``: 31.2 / 31.6 ns at tt, 37.9 / 38.0 ns at slow_cold and 24.5 / 25.5 ns at fast_hot (A1 / A2), met against 40 ns; the budget's 34 ns is missed at slow_cold. Turn-on of 17.6 / 14.7, 27.5 / 23.4 and 8.5 / 8.8 ns (own row at most 8 ns) and
       C_c's change of 118 / 126, 136 / 144 and 61 / 77 mV (own row at most 10 mV) are missed and listed in
       ``signoff/pending`` after four attempts.
   * - R27
     - The differential loop was slow and under-damped at slow_cold.
     - blocks settle
     - R_z of 3.3 kOhm in the bias resistor's rppd (note 38), and the loop
       bench takes each injection in its own AC analysis.
     - ``loop``: DM margin 74.8 degrees or more at every corner (own row at least 65 degrees, met), DM
       crossover 48.8 / 61.0, 36.0 / 44.1 and 64.4 / 81.2 MHz at tt, slow_cold and fast_hot (own row at least 45 MHz, missed at slow_cold,
       pending).
   * - R28
     - Noise, settling and power were not budgeted together.
     - blocks noise
     - One written budget (design note 36). 250 uV is out of reach at
       1 mW with the present network and CMFB (1.20 mW with the tracked
       zero, 0.94 mW only with A1's level raised and a 48 uW CMFB). Three
       sizings were run (note 44): a pair twice as long, A1's level raised
       1.5 times in the network, and a first stage a third larger with it.
       A CMFB amplifier at 55.6 uW was designed and not drawn (note 47).
     - ``noise``: 295.0, 279.1 and 313.9 uV rms at tt, slow_cold and fast_hot (op-amps 259.8, 245.2 and 277.2 uV, 114 to 116 uV of it 1/f, kT/C 133 to 147 uV) against 250 uV, pending with the budget's
       numbers. ``tone`` power at tt 0.992 mW (row 1.0 mW). The power
       table by branch is in the datasheet. A1's level raised 1.5 times
       gave 236.4, 224.1 and 251.2 uV at 0.984 mW, but A1 then settles in
       44.95 ns at slow_cold, so it is not taken.
   * - R29
     - A met own row (cm_ratio) had been moved into pending.
     - gate eased
     - Met again with the revised op-amp and CMFB. The row is no longer in
       ``signoff/pending``.
     - ``cmratio``: 0.23, 0.37 and 0.22 at tt, slow_cold and fast_hot against 0.5 (the review measured 0.57, 0.86 and 0.54).
   * - R30
     - THD at slow_cold and fast_hot (-73.3 and -74.3 dB) far under the
       model's.
     - costs margin
     - Turn-on revised (R26). tone at slow_cold rerun at reltol 1e-4
       outside CI (note 42).
     - ``tone``: THD -86.2, -85.6 and -101.5 dB at tt, slow_cold and fast_hot at reltol 1e-3. At slow_cold -85.6 dB at reltol 1e-3
       against -99.9 dB at 1e-4.
   * - R31
     - CI time set by the bias's settling.
     - blocks landing on 2 cores
     - CMFB offset 2.09 mV sigma over 300 seeds without the vbn bypass
       (``make cmfb-offset``, note 40). The vbn bypass is removed, the records that wait for the bias are cut by 0.75 us, and the loop and clkorder decks take fewer points (note 41).
     - ``.ci/run`` of commit 2314335: 19.9 minutes of wall time and 136.0 CPU-minutes on eight cores, against the aims of 30 minutes and 150 CPU-minutes.
   * - R32
     - No V1 level keeps V1 under VDD at slow_cold with headroom at
       fast_hot.
     - blocks the first turn-on route
     - The condition is a bound on C_c's charge, printed by ``settle``.
     - ``settle``: V1 reaches 1.21 to 1.29 V over the three corners while off. The charge that the cascodes
       carry off V1 comes back at turn-on (note 37).
   * - R33
     - A wider driver cannot place the second pole.
     - blocks settle, loop
     - Tracked nulling zero (note 38).
     - See R27. The margin peaks near 3.3 kOhm on the drawn cell (55.0,
       58.0 and 57.1 degrees for 2.6, 3.3 and 4.2 kOhm at slow_cold, bench
       before its fix).
   * - R34
     - Power does not close once noise and the loop are met.
     - blocks power or noise
     - Budget of note 36.
     - See R28.
   * - R35
     - The pair at A2's turn-on at slow_cold.
     - costs margin
     - Early tail, so the pair conducts before the sinks. The C_DC plate
       latch runs on the raw phases, so X is near its turn-on level when
       the op-amp starts (note 39).
     - ``settle`` at slow_cold: X 229 / 368 mV (A1 / A2) where the delayed
       phase crosses VDD/2 and 189 / 256 mV where the op-amp starts, 1.3 ns
       later (own row turnon_x, at most 350 mV at slow_cold, met). The pair
       comes within 50 mV of its final VSG 3.4 / 3.7 ns after the start at
       slow_cold, 2.6 / 2.8 ns at tt and 2.05 / 2.2 ns at fast_hot (own row
       turnon_pair, at most 3 ns, missed at slow_cold and pending after three attempts, note 46).
   * - R36
     - A2's output CM with tone and mismatch missed 50 mV at 1.08 V, 85 C.
     - misses a row
     - Not mended: three attempts each broke another row (note 50).
     - ``cmtone``: 52.97 mV, worst of 10 seeds (cm_tone, pending).

5. Corner crossings
-------------------

The block benches were run once at eight crossings of the specification's
ranges, outside CI, by ``make crossings`` on commit b07c87a, with the
extracted atalf_amp in both positions. Each crossing is a corner of
``sweeps/crossings.toml``: ss_hot (ss, 1.08 V, 85 C, wcs passives), ff_cold
(ff, 1.32 V, -40 C, bcs), fast_hot_low (ff, 1.08 V, 85 C, bcs),
slow_cold_high (ss, 1.32 V, -40 C, wcs), sf and fs (1.2 V, 27 C, typical
passives), slow_cold_bcs (ss, 1.08 V, -40 C, bcs) and fast_hot_wcs (ff,
1.32 V, 85 C, wcs). The table gives the worse of A1 and A2 and marks a miss
with an asterisk. Turn-on, C_c's change, the DM crossover and the DM margin
are the own rows of R26 and R27. X at turn-on is read where the delayed
phase crosses VDD/2, which had no row when the sweep ran.

.. table::

   ======================  ========  ========  ============  ==============  ========  ========  =============  ============
   row (limit)             ss_hot    ff_cold   fast_hot_low  slow_cold_high  sf        fs        slow_cold_bcs  fast_hot_wcs
   ======================  ========  ========  ============  ==============  ========  ========  =============  ============
   headroom (50 mV)        77.7      62.0      37.0 *        69.5            79.5      61.5      70.9           70.2
   DC gain (60 dB)         68.7      77.4      66.2          78.9            73.5      73.4      75.1           70.9
   overdrive (300 mV)      590       901       720           773             716       726       535            961
   settling (40 ns)        38.9      24.8      26.8          37.0            31.4      31.8      21.4           36.6
   turn-on (8 ns)          247.1 *   16.6 *    37.5 *        247.1 *         17.5 *    247.1 *   21.6 *         247.1 *
   C_c change (10 mV)      125 *     137 *     85 *          171 *           130 *     122 *     155 *          103 *
   X at turn-on (mV)       335       502       319           463             390       380       351            452
   CM at sampling (50)     42.0      35.0      36.7          36.2            36.9      40.8      37.0           35.6
   DM crossover (45 MHz)   38.1 *    60.6      54.3          42.8 *          49.3      48.7      49.9           47.5
   DM margin (65 deg)      80.4      72.6      79.1          75.0            77.0      76.8      71.8           80.2
   CM margin (45 deg)      69.7      74.0      66.5          75.7            71.3      73.3      67.1           77.0
   CM ratio (0.5)          0.46      0.21      0.36          0.21            0.35      0.22      0.71 *         1.04 *
   zero start (50 mV)      39.0      30.9      32.7          32.8            33.3      37.2      32.9           32.6
   start-up (4 uA)         9.34      9.51      13.19         6.77            9.75      9.52      7.85           11.15
   start-up ratio          0.982     0.992     0.987         0.982           0.993     0.993     0.992          0.996
   non-overlap (2 ns)      3.59      3.79      3.70          3.77            3.79      3.60      3.63           3.77
   phase delay (0.5 ns)    1.45      0.66      1.10          0.83            0.99      0.93      1.14           0.90
   ======================  ========  ========  ============  ==============  ========  ========  =============  ============

A turn-on of 247 ns means that the output CM stays more than 50 mV from
VDD/2 for the whole stretched phase. The divider (vcmdiv) holds vcm within
1 mV of VDD/2 at every crossing. Turn-on, C_c's change and the DM crossover
miss as at the three corners (pending). Two rows miss only at the
crossings. A1's input pair keeps 37.0 mV at fast_hot_low against 57.7 mV at
fast_hot: the pair's well sits at VDD, so at 1.08 V its source-bulk bias
falls from 0.77 to 0.57 V and its VSG by 41 mV, while the folding node falls
only 14 mV (design note 43). The CM ratio reaches 0.71 at slow_cold_bcs and
1.04 at fast_hot_wcs through an overshoot two or three cycles after the
kick, because the output CM still lags cmc at the sampling instant (design
note 47, from schematic waveforms). Both are listed in
``signoff/pending`` (crossing_headroom, crossing_cm_ratio) and not mended.
Run again by ``signoff sim`` on commit 6ce5f81 (extracted op-amp), the
two CM ratio crossings give 0.71 at slow_cold_bcs and 0.35 at fast_hot_wcs.
The sweep of commit 1ee7409 on the schematic gave 33.9 mV for the same pair.

6. Runs
-------

The results of section 3 come from CI's ``signoff run`` of commit 8a8a539,
and those of section 4 from those of commits 2314335 and c6499f5 (``.ci/run``
in a fresh clone), with the extracted atalf_amp in both op-amp
positions and the other blocks from their schematics. Schematic figures,
the results of sections 2 and 4, and the runs that the rows name were made
by ``signoff sim signoff/atalf.toml BENCH --corner CORNER``, one bench at
one corner per run, on the commits named. The benches bias the op-amps from
the IP's own atalf_bias block.
