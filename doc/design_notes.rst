.. ============================================================================
.. design_notes.rst : design failures met, with causes and fixes
.. ============================================================================

ATALF design notes
==================

Each entry records one failure met while the circuits were designed: what
failed, its cause and its fix. Figures name the run that produced them and are
from the schematic unless stated.

1. C_DC plates moved while their switched plate floated
-------------------------------------------------------

The C_DC plate inverters were first driven straight from p1d, p1db, p2d and
p2db. Each plate then also moved at the end of its phase, while its switched
plate floated between the x switch and the ground switch. The floating plates
were pulled below ground, x1 fell to -0.26 V, o1 dipped to 0.33 V and the off
outputs were kicked to 1.39 V. The step response was 0.6% off the design
script. A NOR latch in atalf_scnet, set by p1d and reset by p2d, now drives
every plate inverter, so each plate's second edge lands while its switched
plate is at ground. x stays above -0.08 V and the step matches the script
within 0.04% (network with stand-in amplifiers, tt, 150 periods, scratch run).

2. Plate latch at the operating point
-------------------------------------

The latch has no preferred state before the first p1d edge, and the operating
point left it near its metastable point (hold and holdb at 0.56 to 0.71 V).
The whole-filter benches set `.nodeset v(xdut.xnet.hold)=0`.

3. Output node hidden behind the port
-------------------------------------

The cm bench probes o2p and o2n inside the top, which do not exist as inner
nets when the op-amp output is the port net itself. A 5 ohm kit Rparasitic
route from o2p to voutp keeps them as nets of atalf_filter.

4. Input movement read at the pin
---------------------------------

The first measure of the input's movement at the sampling switch (design
review R9) read each input pin against its own return-to-zero step and gave
1.1% at tt. The figure was the ground switch's own gate feedthrough, about
5 mV common mode for 0.2 ns, not the input leaving its valid level. The measure
now reads the differential input against the input step, over the cycles that
carry the step.

5. Simulation time of the whole filter
--------------------------------------

One 150-period response run took 11 min 46 s of CPU at tt, about 4.7 s a
period against the 1.2 s that the plan assumed. The decks' `tran 0.2n` forced
a 0.2 ns maximum step. With `tran 2n` the 60-period cm run at tt took 3 min 30 s
against 4 min 35 s and gave the same figures within 0.004 mV. The default
reltol of 1e-3 ran 2.6 times faster still but moved err_a1_mv from 34.87 to
32.47 mV, so every run keeps reltol = 1e-4.

6. Common-mode slips in the network leave the output common mode alone
----------------------------------------------------------------------

Three slips in the C_DC branches of atalf_scnet were tried as candidates for
the planted fault of the cm row, each from `signoff sim` of the cm bench with
a patched copy:

- every C_DC of C_IN at four units, equal to C_IN (tt): err_a1_mv = 34.98 mV
- the C_DC of C_d wired to the plate of the opposite sense (tt): 33.09 mV
- only the positive side's C_DC of C_IN at four units (tt and slow_cold):
  34.13 mV and 20.36 mV

against 34.87 mV for the clean copy at tt. A C_DC error moves the x nodes'
common mode (and, on one side only, adds a differential offset), but the
switched-capacitor CMFB integrates the output common mode back to VDD/2 every
phase whatever the x nodes carry. None of these slips fails the cm row, so the
planted fault of the cm row is a slip in the CMFB's own capacitor network,
where the output common mode is set.

7. Operating point of the whole filter at slow_cold
---------------------------------------------------

The response and tone benches started from an operating point at full supply,
which failed at slow_cold ("timestep too small"). The benches now power the
filter up from a 1 us supply ramp, with the clocks following the supply, so
the operating point is taken at 0 V. The step (cycle 20) and the tone's
sampled window (cycle 40 on) come well after the ramp. The first phase edges
during the ramp lie below the sampling threshold, so the tone run was
lengthened by five periods.

8. Block benches on an ideal bias
---------------------------------

The op-amp benches first took vbp, vbn and vbc from ideal 10 uA sources. With
the IP's own constant-gm bias, whose reference is 6.1 uA at slow_cold and
15.4 uA at fast_hot, two figures moved. At fast_hot the fold sinks enter
triode, the loop's DC gain falls to 43 dB and settling to 0.1% takes 73 ns
(A1) and 43 ns (A2), against 21 to 26 ns on the ideal bias and the 40 ns row.
From a 0 V start the bias also starts in the same run, and the CM error then
follows the reference as it settles over about 15 cycles, so the zero-start
ratio of design review R1 read 1.11 at tt and 20.8 at slow_cold. Every block
bench now uses atalf_bias. The CM loop's ratio is taken from the two kicked
runs (0.15 to 0.26), and the zero start is judged by where it ends (16 to
29 mV from VDD/2). The settling miss at fast_hot is open.

9. Output noise, first attempt
------------------------------

The noise estimate is 609 uV rms at tt and 85 C against 250 uV: kT/C gives
140 uV and the op-amps 593 uV (``signoff sim signoff/atalf.toml noise --corner
tt``). Each op-amp's sampled closed-loop output noise is about 590 uV rms, and
at 10 MHz the input pair, the fold sinks and the first-stage loads each add 14
to 20 nV/rtHz at the output. The op-amp noise then enters the network twice:
as the charge that the switched capacitors carry away from the x node (C_x
v_n, with C_x of 3.7 pF on x1), and as the error on the sampled output. The
plan's 100 uV for the op-amps assumed neither the fold and load noise nor the
C_x / C_IN noise gain. Lowering it needs more input-pair gm against the
folding devices, less noise bandwidth, or larger capacitors, and is open.

10. Operating point of the settle bench
---------------------------------------

In the CI run of ``signoff run`` the settle bench's operating point converged
only through ngspice's transient fallback. The bench holds the op-amp off for
a full phase before the measured edge, so the figure is taken from a settled
state, but the start itself is not defined yet. A supply ramp, as in the
whole-filter benches, is the intended fix and is open.

11. CMFB amplifier offset from its NMOS mirrors
-----------------------------------------------

The first cut's CMFB amplifier had an input offset of 5.2 mV sigma over 10
seeds (``signoff sim signoff/atalf.toml cmfb_offset --corner tt --samples
10``, schematic), against the 3.3 mV that the output common-mode budget
allows, and a systematic offset of -4.9 mV. Its NMOS diodes and 4 x mirrors
ran at gm/Id 15 to 17, above the pair's, so their mismatch reached the input
with a gain above 1.

Each side of the pair is now two 16u/0.5u units in weak inversion, with the
well tied to vdd. The body effect lifts the tail (0.48 V at tt against 0.36 V
on the diodes), which leaves room for loads at a lower gm/Id. The loads are
2u/1u units, ten NMOS and eight PMOS, each its own instance. The same run
gives 2.45 mV sigma (2.27 mV over 30 seeds), and the systematic offset is
+2.1, +1.6 and +2.8 mV at tt, slow_cold and fast_hot. Longer loads matched
better (3u/3u units gave 1.44 mV) but made the common-mode loop ring
(section 13).

The ``cmfb_offset`` bench holds the amplifier on with atalf_bias, sweeps
``sum`` with a source and reads the level at which the amplifier's output
current into cmc, held at vbp, is zero. Its row judges the sigma over 10
seeds at tt rather than a bound on every seed, because the budget is a sigma
and the systematic part is judged in the ``cm`` row.

12. Systematic common-mode error split by cause
-----------------------------------------------

The first cut's output common mode sat 34.9 mV (A1) and 20.6 mV (A2) above
VDD/2 at tt (``signoff sim signoff/atalf.toml cm --corner tt --samples 0``).
It was split with runs of the same bench on scratch copies, changing one
cause at a time. The runs below give the signed error of each op-amp.

=====================================================  ========  ========
Run (cm, tt, first cut unless stated)                  A1 (mV)   A2 (mV)
=====================================================  ========  ========
First cut, plate switches 1u/0.13u                      +34.9     +20.6
Plate switches 0.5u                                     +20.4      +7.8
Plate switches 0.3u                                     +12.8      +2.0
Amplifier replaced by a gain of 1e4 (scratch only)      +16.4      +7.4
Switches ideal at a 0.6 V threshold (scratch only)      +44.6     +16.9
Both of the two above (scratch only)                    +17.2      +2.7
=====================================================  ========  ========

The error is linear in the plate switches' width, and their channel charge
gives +31.6 mV (A1) and +26.6 mV (A2) at 1 um. The amplifier's finite gain
and speed add +18.5 and +13.2 mV, far above 1.5 times its static offset,
because ``sum`` has not returned to its offset when the plates leave it at
the end of the phase. The rest, -15.2 and -19.2 mV, is the timing part. C_P
and C_M take the outputs' level at the instant they leave reset as their VDD
reference, while C_CM's drive gives the full VDD. In the cmratio bench the X
switches, which close 1 ns earlier, had kicked the off outputs 20 to 35 mV
below VDD through C_F at that instant. With ideal switches at a 0.6 V
threshold this part changes sign, so it depends strongly on the switching
instants. The op-amp's pull-ups and the clock order set it, not the CMFB.

The CMFB now uses 0.3u/0.13u plate switches and the amplifier of section 11.
The errors below come from the cm bench of this tree (first-cut op-amp) and
from the cm bench of wt-benches 14d9265 with the op-amp of wt-opamp 78cfbb4
(scratch merge, the last three samples).

=========================================  ==========  ========  ========
Op-amp and run                             Corner      A1 (mV)   A2 (mV)
=========================================  ==========  ========  ========
first cut, this tree                       tt           +15.5      +5.1
first cut, this tree                       slow_cold     +1.9      -4.9
78cfbb4, scratch merge                     tt            -3.2     -14.5
78cfbb4, scratch merge                     slow_cold     -9.7     -20.1
78cfbb4, scratch merge                     fast_hot      -8.3     -17.4
e900c41, scratch merge                     tt            +6.2      -6.0
=========================================  ==========  ========  ========

With the first-cut op-amp the systematic part fell from 34.9 to 15.5 mV at
tt, at the edge of its 15 mV budget, and the cm_ratio row reads 0.16 to 0.19
(cmratio of wt-benches 14d9265 at tt, scratch merge). With the Miller op-amp
of 78cfbb4 A2 sat 15 to 20 mV low at every corner. With its successor e900c41, whose CM loads run in
strong inversion, both errors are within the budget at tt, and the other
corners are not run yet.

13. CM loop rang with slower CMFB loads
---------------------------------------

With the offset first fixed by 3u/3u loads, the common-mode loop oscillated
in the whole filter. cmc swung between 0.03 and 0.69 V with a period near 35
ns, and the output common mode read 592 mV from VDD/2 (``cm`` at tt, scratch
copy). The long loads put the poles of the diode and mirror nodes near 26
and 50 MHz, inside the loop that the amplifier closes around C_I and the
op-amp's common mode. The attempts below were run on scratch copies with the
first-cut op-amp (``cm`` at tt, and the cm_ratio row from the cmratio bench
of wt-benches 14d9265).

==================================================  ========  ========  =========
CMFB amplifier                                      A1 (mV)   A2 (mV)   cm_ratio
==================================================  ========  ========  =========
3u/3u loads, 4 x mirrors                              592       597
3u/3u loads, 1 x mirrors                              583       583
2u/2u loads, 2 x mirrors                              229       229
2u/2u loads, 4 x, limit cycle near 12 mV               13.5      15.4
2u/2u, 4 x, 0.3u switches, 0.6 pF on cmc             +4.9      -4.4      0.88
1.5u/1.5u, 16u/0.5u pair, 0.3u switches, slow_cold    -4        -10       0.35
==================================================  ========  ========  =========

The load on cmc settled the steady state but left the loop slow for large
errors: from power-up the error alternated in sign for up to 20 cycles, and
a kick of cmc decayed by only 0.88 a cycle against the 0.5 row. A smaller
mirror ratio lowered the slew current at turn-on more than the gain, and made
the loop worse. The loads were therefore kept at 1 um and the offset bought
with the pair's gm/Id instead (section 11). From power-up the error then
settles within 14 cycles at slow_cold.

14. CM loop with the Miller op-amp rings after a kick
-----------------------------------------------------

With the op-amp of wt-opamp 78cfbb4 the cm_ratio row fails (cmratio of
wt-benches 14d9265 at tt, scratch merges, schematic). That op-amp sets its
output common mode with 12u/0.5u PMOS on cmc, so cmc settles near 0.85 V
instead of 0.4 V, and its common-mode gain from cmc is several times the
first cut's. After a kick that lowers the output common mode by 200 mV, the
error comes back in about two cycles and then overshoots by 80 mV, which the
row reads as a ratio above 3. The attempts below change only the CMFB.

===========================================  ============  =============
CMFB                                         cm_ratio      power-up (mV)
===========================================  ============  =============
first cut                                    1 to 5.8      27 to 48
section 11 (2u/1u loads, 16u/0.5u pair)      3.5 to 4.8    3 to 17
the same, PMOS mirror of 4u/1u units         3.2 to 4.2    0.5 to 14
the same as section 11, C_I of two units     1.3 to 19.9   13 to 25
===========================================  ============  =============

A faster integrator made the overshoot worse, so the loop with this op-amp
needs less gain from cmc or a slower CMFB, which is a joint choice with the
op-amp. The CMFB of section 11 is kept, since it meets the row with the
first-cut op-amp and is the best of the attempts with the new one. With
e900c41, whose CM loads are 8u/2u in strong inversion, the same run reads
1.17 to 1.23 and 6 to 7 mV from power-up. The row is still missed there and
stays open.

15. Top-plate straps of the drawn MIM units
-------------------------------------------

The first drawing of atalf_amp failed the kit's deck with TM1.b and MIM.e
(``signoff run signoff/atalf_amp.toml --only drc``). The strap that takes
each MIM's top plate out on TopMetal1 was drawn flush with the plate as if
the PCell's TopMetal1 were 0.04 um outside the MIM, which it is only for the
10 um units. For 3.65, 5.8, 18 and 28.3 um units the PCell draws it 0.18 to
0.57 um inside, so the strap left a notch of about 0.2 um at the plate's
edge. The script now reads the PCell's own TopMetal1 box and runs the strap
down from inside it at the same width. Two smaller slips in the same run
were the 0.3 um wide pull-up inverter device, whose short drain strip with
its via pad missed the Metal1 area rule (M1.d) and now gets a 0.29 x 0.36 um
pad, and rppd units 0.8 um apart against the
salicide block's 0.42 um spacing (Sal.b), now 1.2 um apart.
