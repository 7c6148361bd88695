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

11. Block benches on another network
------------------------------------

The settle, loop and cmratio benches carried their own copy of the network
with the plan's first capacitors, 60 fF of output wiring and ideal C_DC plate
drives (design review R13), so their figures judged a network that was never
built. settle and cmratio now instantiate atalf_filter itself, with bench
clocks at phi1 and phi2, which brings atalf_scnet, atalf_clk, atalf_bias, both
atalf_amp positions and the filter's wire loads exactly as built. loop holds
one copy of atalf_scnet with both op-amps and its own atalf_bias in each
phase, with the switches at DC and the filter's wire loads and output route.
The only cap_cmim lines left in `benches/` are the next stage's C_IN on each
output and the neighbours on vcm.

The settle bench now starts from a 0.25 us supply ramp, as the whole-filter
benches do, which closes note 10. Its step is an input step of 0.56 V held
for the three samples before the stretched phases, which leaves 0.246 V on A1
and 0.257 V on A2 at the end of their 250 ns phases. On the first-cut
op-amp it gives the times to 0.1% below, from `signoff sim
signoff/atalf.toml settle --corner C` (schematic).

.. table::

   =========  ==================  ==================
   corner     this bench A1 / A2  old network A1 / A2
   =========  ==================  ==================
   tt         19.6 / 24.4 ns      26.4 / 22.3 ns
   slow_cold  26.3 / 29.0 ns      31.0 / 28.1 ns
   fast_hot   32.4 / 36.9 ns      73.2 / 43.2 ns
   =========  ==================  ==================

The fast_hot miss of the first cut does not appear on the built network.

12. Mutual coupling of the CM loops
-----------------------------------

With both CMFBs kicked in the same cycle, A2's CM error after the kick fell
173, 15.6, 5.4 and 3.0 mV from its final value, and the last counted ratio
read 0.56 against the 0.5 row (`signoff sim signoff/atalf.toml cmratio
--corner tt`, schematic). With A2 kicked alone the same errors fell 173, 21.3
and 4.2 mV, ratios 0.12 and 0.20. The slow residual came from A1's own CM
error reaching A2 through the network and the shared bias, not from A2's
loop. cmratio now kicks each CMFB in its own run of 9 cycles.

13. Operating point of the held loop copies
-------------------------------------------

The loop bench runs a short transient of the whole filter to find the
end-of-phase X and output common modes, then biases two held copies of the
core to them for the AC analysis. In its first form each copy also held the
off op-amp, whose CMFB input and internal nodes have no DC path, and the
copies' bias had no node set. The operating point then failed gmin and source
stepping and fell back to a transient one, which after the transient started
from the last solution and left the copies' bias near its zero-current state.
The CM loop gain read 18 dB at 1 kHz and crossed 0 dB at 10 kHz, where an
operating point from scratch gives 55 dB and about 13 MHz (`signoff sim
signoff/atalf.toml loop --corner tt`, schematic). The off op-amp is now left
out, its outputs tied to VDD where its pull-ups hold them, its X nodes get
ground through 1 GOhm, and each copy's vbp and vbn are set as nodes. The
operating point converges by dynamic gmin stepping, and the CM phase margin
is 69.0 degrees at 13.3 MHz (A1) and 69.0 degrees at 13.2 MHz (A2).

14. Simulation time of the sign-off run
---------------------------------------

The first cut's `signoff run` took about 190 CPU-minutes, 112 of them in 33
runs of the 60-period cm bench, against a budget of 150 CPU-minutes once the
op-amps are extracted. Each whole-filter bench now keeps only the record its
figure needs, and the three share one fixture (`benches/filter_fixture.inc`)
with a 0.25 us supply ramp:

- response: the step at cycle 10 and 44 output samples, where the impulse
  response has fallen below 1e-4 after about 40. At tt the figures are those
  of the 150-period record (498.6 kHz, -0.015 dB, 22.50 dB).
- cm: 26 periods, the worse of the last two samples. The output CM
  approaches its final value at about 0.75 a cycle for 20 cycles after the
  op-amps start switching, so the reading lies about 0.6 mV above the
  60-period one at tt (34.9 and 20.6 mV). At 22 periods it lay 2.0 mV above. The CMFB loop itself settles at
  0.1 to 0.2 a cycle (cmratio), and the slow part follows the bias. A run
  with the clocks held until the bias had settled with both op-amps off
  approached from below and still moved 0.4 mV a cycle after 12 cycles, so
  the slow part is the bias under the switching load, not its start.
- tone: the specification's 40 settling and 80 sampled cycles, nothing
  more.
- startup: the clock buffers and both op-amps switch for five periods
  around each reading. A clock gated off between the readings still set a
  breakpoint at every edge, and 19 300 of the run's 30 100 time points fell
  in the idle 49 us. Pulse trains of five periods cut the two runs at tt
  from 213 s to 58 s of CPU.

The planted cm fault (one C_CM unit 10% small) now aims at the settle
bench's own CM row (cm_settle, the output CM at the last ordinary sampling
instant), a run of about 1.5 CPU-minutes, in place of the cm row with its
whole-filter runs. At tt it moves that figure from 36.0 and 21.2 mV (A1, A2)
to 94.1 and 81.3 mV (`signoff sim signoff/atalf.toml settle --corner tt` on a
patched copy).

15. DC gain of the loop bench against opamp_op
----------------------------------------------

Design review R14 asks the loop bench's DC gain to agree within 3 dB with the
end-of-phase DC gain of opamp_op. With the held copies biased to the
filter's own end-of-phase levels (X within 27 mV of ground, output CM 11 to
38 mV above VDD/2), the loop bench reads the following on the first-cut
op-amp, from `signoff sim signoff/atalf.toml loop --corner C` and
`signoff sim signoff/atalf.toml opamp_op --corner C` (schematic). opamp_op
covers A1 alone.

.. table::

   =========  ==============  ==============  ================
   corner     loop A1 (dB)    loop A2 (dB)    opamp_op A1 (dB)
   =========  ==============  ==============  ================
   tt         56.8            65.1            61.8
   slow_cold  63.7            64.0            64.6
   fast_hot   43.3            43.4            28.1
   =========  ==============  ==============  ================

The two agree at slow_cold only. At fast_hot the gap is 15 dB although the
loop bench now sits at the switched CM levels, so those levels are not its
cause. opamp_op starts from an operating point at full supply, runs four
cycles on its own network and reads the gain from the small-signal
parameters of the last time point. A node that has not settled within the
phase there (the folding node with the sinks in triode, R12) is a likely
cause, not yet checked. The comparison stays open until opamp_op runs on the
filter's network in both positions.

16. Noise bench on the revised op-amp
-------------------------------------

The first runs of the noise command on the Miller op-amp stopped at the
operating point. The x servo of the on-state deck fed back each output
against VDD/2, so a common-mode error on x closed a positive loop through the
pair and latched the outputs at a rail. The servo now feeds back only the
differential output, x sits at ground in common mode, and an `rshunt` of
1e12 ohm lets the operating point converge at slow_cold. The deck draws its
capacitors at their typical size, since the kit's cap corner scales every
cap_cmim once. It reads the `.noise` components of every device (both
`_flicker` columns, `_idid`, `_igig` and the rest) and fails when they do not
add up to the total within 2%. The 1/f part is weighted at its own frequency
in band and the white part as a sampled variance over 0 to fs/2, and each
op-amp's shares of pair, sinks, cascodes and loads are printed.

17. Op-amp noise with Miller compensation
-----------------------------------------

Three sizings of the Miller op-amp were run against the 250 uV row with
``signoff sim signoff/atalf.toml noise --corner tt`` on the schematic.

The table below lists them.

=========  ======================================================  ========  ==========
 attempt    sizes                                                   total     1/f part
=========  ======================================================  ========  ==========
 1          pair 16/0.25 um, C_c 1.0 pF, fold current 1.5 units,    414 uV    318 uV
            sinks at the reference density
 2          pair 64/0.5 um, C_c 1.5 pF, sinks 1.4 um and loads      263 uV    117 uV
            2 um long
 3          C_c 1.2 pF, fold current 2 units, CM loads in strong    274 uV    116 uV
            inversion (for settling, note 19)
=========  ======================================================  ========  ==========

In the first attempt the pair's 4 um2 gates put 83% of the in-band 1/f noise
on the pair. With the larger devices the white part dominates. A1 is sampled
at 209 uV rms and, through its noise gain (C_d + C_x1)/C_FB of about 5, gives
206 of the 236 uV that the op-amps add at tt. The pair carries 43 to 46% of each
op-amp's noise, the sinks 24%, the loads 9% and the second stage, the nulling
resistors and the tail most of the rest, so n_f is 2.2 to 2.3.
The sinks' VDSAT cannot rise further without the folding node leaving the
pair's window at fast_hot (note 18), and a larger C_c with more first-stage
current costs settling and power (0.956 mW at tt). The last sizing gives
264 uV at slow_cold and 287 uV at fast_hot, and the noise row is
open.

18. Folding node window at fast_hot
-----------------------------------

With the reference at 15.7 uA, the pair's source leaves about 0.36 V for the
folding node at fast_hot. The first replica, sized against the reference
density, put the folding node at 0.355 V there, with the pair at 0 mV and the
sinks at 115 mV over VDSAT (operating-point deck at fast_hot and 85 C). Three
changes opened the window. The pair's well sits at VDD, which lifts its
source by about 0.1 V. The sinks mirror a local diode at about 3 uA a square,
fed from two tail units and cascoded so that it sees the sinks' VDS. The
replica cascode is 0.5 um long like the main cascodes, which flattens its
tracking over the corners. The folding node is aimed at 60 to 90 mV over the
sinks' VDSAT, not 80 mV at every corner, because the pair has only about
120 mV for both margins at fast_hot.

The table below gives the least VDS - VDSAT at the end of an on phase, A1 then
A2, from ``signoff sim signoff/atalf.toml opamp_op`` on the schematic.

===========  ===================  ========  ==============
 corner       least margin (mV)    device    DC gain (dB)
===========  ===================  ========  ==============
 tt           64.2, 64.5           sinks     73.5, 73.3
 slow_cold    59.7, 59.8           sinks     76.9, 76.8
 fast_hot     62.5, 67.5           pair      69.7, 69.8
===========  ===================  ========  ==============

On 10 mismatch seeds at tt (``--samples 10``) the least margin runs from
41.4 to 80.1 mV, always on a sink, and 3 of the 20 values
fall under 50 mV. The sinks' margin spreads with a sigma of 10.3 mV. The
replica's cascode (0.5 by 0.5 um) is the first suspect and has not been
checked, and the headroom does not yet hold on every seed.

19. Settling and the first stage's common mode
----------------------------------------------

Without a C_c switch, C_c keeps its voltage across the off phase and sets the
output common mode at turn-on. The second stage pulls the outputs down until
V1 reaches its VGS, so each output starts at V1 less the voltage on C_c. The
first stage must then correct that voltage within the phase, and its only
current for it is the fold current above the pair, steered by the CM loads
on cmc. Three attempts were run with ``signoff sim signoff/atalf.toml
settle`` (schematic, this revision's bench with 250 ns stretched phases).

The table below gives the time to 0.1% in ns, A1 then A2.

=========  ============================================  ============  ==========  ===========
 attempt    change                                        tt            fast_hot    slow_cold
=========  ============================================  ============  ==========  ===========
 1          Miller C_c 1.5 pF, tail switched only         198 to 212    not run     not run
 2          tail held at ground while off, CM loads       55 to 60      70 to 71    246, 246
            24/0.5 um, C_c 1.2 pF
 3          cascoded sink diode, fold current 2 units,    48, 46        49, 52      242, 174
            CM loads in strong inversion
=========  ============================================  ============  ==========  ===========

In the first attempt the loads could not carry the fold current (11 against
26 uA at tt). The tail and sink mirrors had different lengths and finger
widths, so the fold current ran from 6 to 31 uA over the corners. V1 never
settled, the CMFB saturated and the outputs drifted to the rail. The tail, the
sink diode's source and the sinks are now built from matched units. In the
same run the pair emptied the floating tail into the folding node at
turn-on, which kept the cascodes off for 15 to 20 ns. The tail is now held at
ground while off, so the folding node keeps its on-phase level. A bypass
capacitor on the sink diode was tried and removed. The sinks' own channel
charge pulled the diode node down at turn-on, and the capacitor stretched the
recovery to 40 ns.

At slow_cold the fold current is about 9 uA and the CM loads are cut off
(cmc at 0.84 V) at the end of every ordinary phase. The output common mode
still rises by about 5 mV/ns when it is sampled, and in the stretched phase it
runs to the rail, which the 0.1% criterion reads as 242 and 174 ns. The loop
bench gives a CM crossover of 4.2 MHz at tt against 12.8 MHz for the first
cut's op-amp, and cmratio reads a ratio of 3.25 at slow_cold and 1 at fast_hot. A faster CM loop needs more fold
current or CM load gm, which the noise budget does not leave. The settle row
is open at all three corners.

20. Turn-on of the gated op-amp
-------------------------------

Every current path of the op-amp is cut at a rail while it is off: the tail
and both load halves by PMOS at VDD, the sinks and the second stage by NMOS at
their sources. V1 floats and follows the output to VDD through C_c, 0.2 to
0.35 V above the output's level, and the folding node keeps its on-phase
level. The settle bench prints the turn-on, from the phase edge to the output
common mode within 50 mV of VDD/2, with X at turn-on beside it (schematic,
the same runs as note 19).

The table below lists them, A1 then A2.

===========  ==============  ===================
 corner       turn-on (ns)    X at turn-on (mV)
===========  ==============  ===================
 tt           52, 73          279, 536
 fast_hot     70, not         321, 644
 slow_cold    not, not        324, 667
===========  ==============  ===================

"not" marks a stretched phase whose common mode never came within 50 mV of
VDD/2, for the reason in note 19. A2 turns on with X at up to +0.67 V at
slow_cold, where its pair's source would need more than the 1.08 V supply, so
its tail is squeezed until X has settled. The headroom row is read at the end
of the phase for that reason.

21. CMFB amplifier offset from its NMOS mirrors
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
(section 23).

The ``cmfb_offset`` bench holds the amplifier on with atalf_bias, sweeps
``sum`` with a source and reads the level at which the amplifier's output
current into cmc, held at vbp, is zero. Its row judges the sigma over 10
seeds at tt rather than a bound on every seed, because the budget is a sigma
and the systematic part is judged in the ``cm`` row.

22. Systematic common-mode error split by cause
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

The CMFB now uses 0.3u/0.13u plate switches and the amplifier of section 21.
The errors below come from the cm bench of this tree (first-cut op-amp) and
from the cm bench of commit 14d9265 with the op-amp of commit 78cfbb4
(merged copy, the last three samples).

=========================================  ==========  ========  ========
Op-amp and run                             Corner      A1 (mV)   A2 (mV)
=========================================  ==========  ========  ========
first cut, this tree                       tt           +15.5      +5.1
first cut, this tree                       slow_cold     +1.9      -4.9
78cfbb4, merged copy                     tt            -3.2     -14.5
78cfbb4, merged copy                     slow_cold     -9.7     -20.1
78cfbb4, merged copy                     fast_hot      -8.3     -17.4
e900c41, merged copy                     tt            +6.2      -6.0
=========================================  ==========  ========  ========

With the first-cut op-amp the systematic part fell from 34.9 to 15.5 mV at
tt, at the edge of its 15 mV budget, and the cm_ratio row reads 0.16 to 0.19
(cmratio of commit 14d9265 at tt, merged copy). With the Miller op-amp
of 78cfbb4 A2 sat 15 to 20 mV low at every corner. With its successor e900c41, whose CM loads run in
strong inversion, both errors are within the budget at tt, and the other
corners are not run yet.

23. CM loop rang with slower CMFB loads
---------------------------------------

With the offset first fixed by 3u/3u loads, the common-mode loop oscillated
in the whole filter. cmc swung between 0.03 and 0.69 V with a period near 35
ns, and the output common mode read 592 mV from VDD/2 (``cm`` at tt, scratch
copy). The long loads put the poles of the diode and mirror nodes near 26
and 50 MHz, inside the loop that the amplifier closes around C_I and the
op-amp's common mode. The attempts below were run on scratch copies with the
first-cut op-amp (``cm`` at tt, and the cm_ratio row from the cmratio bench
of commit 14d9265).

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
with the pair's gm/Id instead (section 21). From power-up the error then
settles within 14 cycles at slow_cold.

24. CM loop with the Miller op-amp rings after a kick
-----------------------------------------------------

With the op-amp of commit 78cfbb4 the cm_ratio row fails (cmratio of
commit 14d9265 at tt, merged copies, schematic). That op-amp sets its
output common mode with 12u/0.5u PMOS on cmc, so cmc settles near 0.85 V
instead of 0.4 V, and its common-mode gain from cmc is several times the
first cut's. After a kick that lowers the output common mode by 200 mV, the
error comes back in about two cycles and then overshoots by 80 mV, which the
row reads as a ratio above 3. The attempts below change only the CMFB.

===========================================  ============  =============
CMFB                                         cm_ratio      power-up (mV)
===========================================  ============  =============
first cut                                    1 to 5.8      27 to 48
section 21 (2u/1u loads, 16u/0.5u pair)      3.5 to 4.8    3 to 17
the same, PMOS mirror of 4u/1u units         3.2 to 4.2    0.5 to 14
the same as section 21, C_I of two units     1.3 to 19.9   13 to 25
===========================================  ============  =============

A faster integrator made the overshoot worse, so the loop with this op-amp
needs less gain from cmc or a slower CMFB, which is a joint choice with the
op-amp. The CMFB of section 21 is kept, since it meets the row with the
first-cut op-amp and is the best of the attempts with the new one. With
e900c41, whose CM loads are 8u/2u in strong inversion, the same run reads
1.17 to 1.23 and 6 to 7 mV from power-up. The row is still missed there and
stays open.

25. Top-plate straps of the drawn MIM units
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

26. Operating point of the loop bench with the gated op-amp
------------------------------------------------------------

With the gated Miller op-amp the loop bench gave no figure at tt and
slow_cold (`signoff sim signoff/atalf.toml loop --corner tt`, schematic). The
operating point of the held copies failed gmin and source stepping and fell
back to a transient one, which left both held op-amps with their outputs
near 28 mV and V1 at 1.12 V, so no crossover was found. The copies' X nodes
and the CM servo reached their levels through 1 GOhm, and the new op-amp's
CM loop, closed at DC through the CMFB amplifier's gain, the servo and that
resistor, was more than Newton's method could solve. With 10 MOhm in those
places the operating point converges by dynamic gmin stepping at every
corner. The servo's output is filtered by 1 ohm and 1 F, so the lower
resistor adds no path to the loops in the AC analysis. The bench then reads
a DM phase margin of 59.7 and 54.6 degrees and a CM phase margin of 69.9 and
68.3 degrees at tt and slow_cold, and a DC gain of 73.3 to 73.5 dB at tt and
76.1 dB at slow_cold, within 0.5 dB of opamp_op's end-of-phase figure.

27. Headroom read before the common mode had settled
----------------------------------------------------

opamp_op first read the end-of-phase margins 14 cycles after a 1 us supply
ramp, and gave 44.5 mV on A1's input pair at fast_hot against the 50 mV row
(`signoff sim signoff/atalf.toml opamp_op --corner fast_hot`, commit
564876c, schematic). The pair's margin follows the output common mode, which
approaches its final value over about 20 cycles after the op-amps start
switching (note 14). Read 14 cycles after a 0.25 us ramp the same margin was
51.2 mV, and 20 cycles after it 54.8 mV. The bench now includes the shared
whole-filter fixture, as amp_cm does, and reads 20 cycles after its 0.25 us
ramp.

28. Simulation time of the extracted op-amps
--------------------------------------------

With atalf_amp extracted in both positions a whole-filter run took about
twice its schematic time at the kit options (method gear, reltol 1e-4): cm
(3.28 us) 3.9 minutes against 1.9, response 8.6 against 4, tone 19 against
7.5, at tt (`signoff sim signoff/atalf.toml BENCH --corner tt`, commit
442fa5c). The extracted cell holds 161 one-finger MOS units where the
schematic has 74 devices. Without its wiring capacitors the extracted cm
run still took 3.2 minutes, so most of the difference is the device count. The step count is
set by the clock edges, about 250 steps a period, so a longer maximum step
gains nothing.

The decks that signoff wrote for those runs were run again by ngspice at
reltol 1e-3, which takes 2.2 to 2.4 times less CPU. The figures moved by:
cm 0.5 mV or less on errors of 12 and 25 mV; response 0.03 kHz on f3db and
0.0013 dB at 50 kHz; cmratio 0.003 on ratios of 0.42 and 0.55; the
end-of-phase levels that loop reads 0.3 mV. cm, cmratio, response, amp_cm
and the level-finding transient of loop therefore set reltol 1e-3 in their
control section. settle keeps 1e-4, because it resolves 0.1% of a 0.25 V
step. tone at 1e-4 showed a third harmonic at -83 dB (THD -82.8 dB), where
1e-3 gave -104 dB (THD -98.2 dB). The same deck at 1e-5, which took 40
minutes, gave -103.6 dB (THD -100.5 dB), so the -83 dB harmonic was the
integration error of the 1e-4 run and tone runs at 1e-3 too. Gain and power
agreed within 0.004 dB and 0.001 mW in all three runs.

The whole CI run of commit 29700e6 took 162.5 CPU-minutes, of which the 33
cm runs took 52 and opamp_op 14. One cm sample (seed 10 at fast_hot)
stopped there on a too small timestep at 0.75 us, which reltol 5e-4, a
1 ns maximum step or rshunt of 1 TOhm each avoided, with the same errors
within 0.3 mV. cm now sets rshunt, the quickest of the three, and all 33 cm
runs complete (`signoff sim signoff/atalf.toml cm --corner CORNER --samples
10`, three corners). opamp_op had stepped at 0.2 ns to read its levels. It
now runs its transient at reltol 1e-3 with free steps and reads a 0.2 ns
grid, and takes 1.5 minutes in place of 4.6 at tt, with the headroom 0.2 mV,
the gain 0.03 dB and the overdrive 0.8 mV from the earlier figures. The
startup bench reads an average current, and at reltol 1e-3 its figures move
by 0.003 uA while its runs take half the time. The bias sets the
record length, because vbp and vbc settle over about 3 us after start-up
through their 8 pF and 4 pF bypass capacitors, and the op-amps' output CM
follows them (A2 moved from -17 to -25 mV between 2 and 4 us at tt). The
bypass was sized against the series-switch kicks that the settle row
depends on, so it is not cut for simulation time.

29. Floating dummy capacitors in the extracted netlist
------------------------------------------------------

The first extracted op-amp in the loop bench gave no figure (`signoff sim
signoff/atalf.toml loop --corner tt`, commit 442fa5c): its operating point
failed gmin and source stepping at the node `xa22.net_0_44_3_m5`. The
dummy MIM units around the capacitor arrays had their plates shorted to
each other but to nothing else, so each was a node with no DC path. The
transient benches got past it by gmin stepping, the AC operating point of
the loop bench did not. Every dummy's plates now go to vss through a strap
at the unit's right edge, which the LVS drops as a shorted dummy. The
loop bench then gives a DM phase margin of 51.4 and 56.6 degrees and a CM
phase margin of 64.0 and 65.0 degrees at tt (A1, A2), against 63.1 / 59.7
and 69.9 degrees on the schematic.

30. The planted CM fault on the extracted op-amp
------------------------------------------------

Once atalf_amp was extracted in the filter's benches, the planted C_CM slip
in the CMFB schematic alone no longer reached any simulation: the benches
simulate the unpatched layout, and LVS would refuse the pair. The slip is
now planted in both views, as a designer re-rounding the C_CM unit by hand
would make it, so LVS still matches. On the extracted netlist the old 9.5 um
unit moved cm_settle from 27.8 to 48.7 mV at tt (`signoff sim
signoff/atalf.toml settle --corner tt` on a patched copy of commit 31210b6),
under the 50 mV row, because the clean CM error is negative and the slip
raises it. A 10.5 um unit drawn apart from its array lowers the CM instead,
and amp_cm, the drawn cell's own short row, reads 75.2 mV against 27.4 mV
clean at tt (`signoff sim signoff/atalf_amp.toml amp_cm --corner tt`). The
fault now aims at that row in `signoff/atalf_amp.toml`.

31. The extracted op-amp in the filter's benches
------------------------------------------------

With its `layout` key in `signoff/atalf.toml`, atalf_amp is simulated from
its extraction in every bench that holds it. The extraction is flat, so the
benches reach inner nets by their extracted names (`xdut.xa1.xcmfb_sum` for
the schematic's xcmfb/sum), and it numbers its devices, so no bench reads a
device by name. Under the schematic names the first runs failed: cm stopped
on "no such vector xdut.xa1.xcmfb.sum", and in cmratio the kick sources,
tied to a node that no longer existed, crashed ngspice (`signoff sim
signoff/atalf.toml BENCH --corner tt`, commit ae4185f with the layout key
added). settle prints the tail source's least source-drain voltage
over the first 10 ns in place of its current. opamp_op holds a schematic
replica of the op-amp and CMFB with every net driven to the level of the
same net in A1 or A2 and reads the replica's devices at that point; in a
check run at tt their VDS and VDSAT matched the extracted units to 1 nV.
The noise bench takes each op-amp's term from the extracted cell and the
role shares from the schematic op-amp beside it.

In CI's `signoff run` of commit 8a8a539 (README section 5), against the
schematic figures of the earlier notes, the extracted op-amp moved these
figures at the three corners: settling
49.9 / 52.2, 63.6 / 74.4 and 33.2 / 48.6 ns (A1 / A2) against 34.0 / 50.5,
47.1 / 60.4 and 35.3 / 39.2 ns; the DM phase margin 56.6 / 51.4, 51.0 /
48.0 and 58.6 / 51.9 degrees against 63.1 / 59.7, 58.8 / 54.6 and 66.2 /
63.6; the CM ratio 0.57, 0.86 and 0.54 against 1.28, 9.12 and 0.75; the
noise 278.3, 267.9 and 291.7 uV against 273.6, 263.7 and 286.4; f3db at
slow_cold 508.6 against 498.3 kHz; the systematic CM error at tt 12.1 /
24.5 mV against 6.2 mV worst. No run has split these changes into their
causes. The shift of f3db at slow_cold, where A2 settles in 74 ns within a
62 ns phase, is thought to come from the unsettled share of each step.
THD at slow_cold and fast_hot is -73.3 and -74.3 dB at reltol 1e-3 (-92.5
and -90.6 dB on the schematic at 1e-4). Only the tt tone was compared with
a 1e-5 run (note 28), so how far these two figures are set by the
tolerance is not known. Both lie far under the -50 dB row.

32. Bias settling and the CPU time of the whole run
---------------------------------------------------

The bias sets the record of every whole-filter bench (note 28): in a 6 us
run of the cm deck at tt (`signoff sim signoff/atalf.toml cm --corner tt`
with the record lengthened by hand, commit c3f5470) vbc was still 5.6 mV
under its final level at 2.5 us, and A1's output CM was 1.6 mV short of its
final -12.5 mV. The bias alone, with a 0.25 us supply ramp, settles with a
time constant of about 0.5 us. Its vbn node carries a 1.84 pF bypass, left
from the first cut, where the op-amp's sinks took their gate from vbn. Since
the op-amp makes its sink gate from its own replica, vbn drives nothing
outside the core, and the capacitor is a second pole inside the core's
positive-feedback loop. Without it the core settles twice as fast: vbc is
within 1.6 mV of its final level at 2 us against 10.1 mV, and a 20 uA, 10 ns
test kick on vbp recovers no slower than before, with no ringing (bias alone
in ngspice at tt). The final levels move by under 0.1 mV, and the cm deck
without it reaches A1's final CM within 0.4 mV at 2.43 us.

With the capacitor removed, cm cut to 2.53 us and amp_cm to 26 cycles
(commit 72ca01a), CI's run failed in three ways. The response run at
fast_hot and one cm seed at fast_hot stopped on a too small timestep at the
phi1 node, at 2.38 and 2.13 us. Rerun by hand, both decks completed with a
1 ns maximum step (response) or a 2 ns one (cm), and with reltol 5e-4. The
cmfb_offset row read 3.61 mV sigma over its 10 seeds against 3.3, where it
had read 2.45 mV. That bench holds no vbn load at all: the capacitor was a
mismatch-carrying device ahead of the CMFB in the deck, so its removal
shifted every later device's draw, and the 10 seeds became other samples of
the same amplifier. Over 300 seeds the CMFB offset is 2.66 mV sigma at tt,
so a 10-seed estimate exceeds 3.3 mV in about one draw in eight. Loads of
2u/1.5u in place of 2u/1u gave 2.00 mV over 300 seeds, but in the extracted
cell, without the capacitor, they took the DM phase margin at tt to 45.2 degrees and the CM ratio to
0.96, so they were not taken. The capacitor is therefore kept for now, and
cm is back at 3.28 us. amp_cm keeps its 26 cycles, so that it reads the
drawn cell at the same point of the bias's settling as cm reads the filter.
The CMFB offset margin and the vbn bypass stay open together, because
removing the capacitor is only safe once the offset row holds for any draw.

This is the third recorded attempt on the CPU time of the whole run, after
the record lengths of note 14 and the tolerances of note 28.

33. Settling run of the model's parameters
------------------------------------------

The model takes each op-amp's settling error from a short run of the whole
filter with one stretched phase per op-amp (`measure.model`). Its first
version ran 14 ordinary cycles before the stretched phases, sized while the
bias was run without its vbn bypass (note 32). With the bias as built, the
run at slow_cold stopped on its own check: A2's output CM was 373 mV from
VDD/2 at the two ordinary samples before the stretched phase
(`signoff sim signoff/atalf.toml model_corner --corner slow_cold`, commit
a1f9ba2). The run now keeps the 24 ordinary cycles of the settle bench, and
model_corner gives 501.08 kHz and +0.049 dB at slow_cold. model then reads
0.93% at slow_cold (model 501.08 kHz, transistors 505.81 kHz) and 0.09% at
fast_hot (499.35 against 499.80 kHz) (`signoff sim signoff/atalf.toml model
--corner C`, commit 44603fa).

At slow_cold the settling shares come out negative (-0.0013 for A1 and
-0.0043 for A2): the output at the ordinary sampling instant lies beyond the
level that the stretched phase settles to. The response bench puts its step
at cycle 10, before the output CM has settled at slow_cold, which may account
for part of the transistors' higher corner there. That was not run.

34. Linearity of the model against the transistors
--------------------------------------------------

The model's long records (`make linearity`, commit e49c91e, parameters from
model_corner at each corner) give a THD of -110.1, -105.1 and -125.5 dB at
0.5 Vpp with the noise off, at tt, slow_cold and fast_hot. The transistors'
tone bench gives -97.8, -73.3 and -74.3 dB from its 80 samples. The model's
only nonlinearity is the op-amp gain against output level from a DC sweep,
and at 0.25 V of output that changes 1/A by a few percent of a term near
2e-4, which puts the third harmonic near -110 dB. Whatever sets the
transistors' distortion is outside that term: the turn-on of each op-amp
from VDD into a signal-dependent level, the signal dependence of the switch
charge, or the tolerance of the transistors' own runs. Only the tt tone was
compared with a tighter run (note 28), so the -73 and -74 dB at the other
two corners may be partly the simulator's. No run has split the gap into
these causes, and the model's linearity is not used for any figure of the
filter.

35. Layout builds sharing the kit's temporary file
--------------------------------------------------

In CI's run of commit 72ca01a the layout fault of `signoff/atalf_amp.toml`
was not judged: its build stopped in the kit's PCell library on
"No such file or directory: '/tmp/bondpad_code_pre.py'". The library writes
and deletes that file under a fixed name in the temporary folder, and
another layout build was running on the machine at the same time. Each
`make layout` now gives the script a temporary folder inside its own
`build/layout`, so builds in separate copies never share the file. Both
layout builds of the faults then ran in CI's run of commit c1dcf6f, and both
faults were caught.

36. Noise, settling and power budget
------------------------------------

The op-amps set the output noise, the settling and most of the power
together, so they were budgeted in one pass before the op-amp was revised.
The sampled white noise of a position goes as n_f kT/(beta C_c) times its
in-band share, its 1/f part as the pair and sink coefficients over their
areas, the settling as C_c/(beta gm1), and the power as the sum of the
branches. The constants were measured on the extracted atalf_amp of commit
35a38af (``signoff sim signoff/atalf.toml BENCH --corner C`` for noise,
opamp_op and loop at tt and fast_hot, and the power bench at tt).

The measured constants are listed below, per side, with every noise figure
at 85 C.

===============================================  ===============  ===============
 constant                                         tt               fast_hot
===============================================  ===============  ===============
 C_c                                              1.2 pF           1.2 pF
 beta, A1 / A2                                    0.487 / 0.621    0.487 / 0.621
 pair current and gm1                             65 uA, 0.91 mS   100 uA, 1.05 mS
 sink current and gm                              79 uA, 0.99 mS   121 uA, 1.10 mS
 n_f                                              2.22             2.16
 second-stage current and gm2                     154 uA, 1.32 mS  240 uA, 1.67 mS
 in-band share of the sampled variance, A1 / A2   0.72 / 0.29      0.72 / 0.29
 in-band 1/f noise, A1 / A2                       105 / 48 uV      104 / 48 uV
 kT/C of the network                              140 uV           147 uV
===============================================  ===============  ===============

The pair carries 44% of the white and 79% of the 1/f noise, the sinks 24%
and 19%, the loads 9% and 3%, and the second stage and the nulling
resistors the rest of the white part. The crossover goes as
m beta/(c beta_0) for a first-stage current m and a C_c c times today's, and
must reach 45 MHz at slow_cold. Power at tt is 0.36 mW that the op-amps do
not set, 0.12 mW per first stage at today's current and 0.17 mW per second
stage.

The table below gives the least power at tt that meets the noise row at
fast_hot with a 45 MHz crossover at slow_cold, one lever added per row.

================================  ===========  ============  ===========  ==========
 case                              C_c A1/A2    tail A1/A2    noise (uV)   power (mW)
================================  ===========  ============  ===========  ==========
 today                             1.2 / 1.2    130 / 130     291.7        0.946
 gm2 raised to 2.7 mS              1.92 / 1.38  329 / 204     249.5        1.75
 tracked nulling zero instead      1.92 / 1.38  329 / 204     249.5        1.20
 + A1's level raised 1.47 times    1.20 / 0.90  255 / 122     249.1        1.05
 + pair twice as long              1.14 / 0.84  252 / 118     248.8        1.05
 + CMFB amplifiers at 48 uW        1.14 / 0.84  252 / 118     248.8        0.94
================================  ===========  ============  ===========  ==========

A1's level is a network change: o1 peaks at 0.68 of the output, so C_F1,
C_D and C_12 can be divided by 1.47 with the response unchanged. The CMFB
amplifiers run continuously and take 0.154 mW, and a single-stage amplifier
at about 48 uW is not designed. 250 uV is therefore out of reach at 1 mW
with the present network and CMFB: the tracked zero alone needs 1.20 mW, the
network change brings it to 1.05 mW, and only a new CMFB amplifier as well
closes the row, at 0.94 mW. These figures hold today's n_f and noise shares
and scale the first stage at constant density, so each would need the
noise, loop, settle and tone benches at the three corners. No sizing of
this table was built in this revision.

37. C_c's charge at turn-on
---------------------------

The settle row was missed at every corner (A2 74.4 ns at slow_cold on the
extracted op-amp), and C_c's voltage moved by 60 to 109 mV a side between
the end of one on phase and 10 ns after the next edge. The waveforms of V1,
the folding node, the tail, the sink sources and the sink gate (vbnloc)
were saved across both edges on a flattened schematic of commit 35a38af at
slow_cold. They show that most of the charge is lost at turn-on, not while
the op-amp is off:

* While off, the cut sinks let their sources rise to about vbnloc - VT.
  When the switches ground them at turn-on, the sinks' gate capacitance
  pulls vbnloc down by 120 mV, and the diode needs about 10 ns to restore
  it. The sinks run in weak inversion, so they carry almost nothing for
  those ns, the pair fills both folding nodes to 0.5 to 0.65 V, the
  cascodes turn off, and the loads charge V1.
* The tail starts at ground, dips to -0.5 V, and the pair conducts only
  about 1.5 ns after the sinks, so the 80 fC the tail needs comes out of V1
  through the cascodes.
* The local switch delay was 2.2 ns at slow_cold on the schematic and about
  4.5 ns on the extracted cell, whose delay, onlate, onblate and onlate2
  nets carry 79 to 106 fF of wiring. Meanwhile cmc dips under the CMFB's
  early C_CM step and the loads charge V1.
* The charge that the cascodes carry into the folding node while off comes
  back at turn-on. A 60 fF kick on the folding node kept V1's charge over
  the off phase but left the error at 10 ns unchanged. The loads' backward
  conduction into their cut sources is a smaller, level-dependent term.

The candidates were compared on settle at slow_cold on the flattened
schematic, A1 / A2.

==============================================  =============  =============  ==============
 candidate                                       settle (ns)    turn-on (ns)   C_c change (mV)
==============================================  =============  =============  ==============
 commit 35a38af                                  47.1 / 60.4    36.9 / 32.9    17.3 / 31.2
 folding node kicked up at turn-off              48.2 / 60.9    38.7 / 35.4    20.9 / 39.3
 tail left floating, switched after the sinks    56.4 / 69.4    45.2 / 41.7    23.9 / 19.0
 folding node pulled to VDD while off            63.4 / 75.3    247 / 247      17.5 / 8.0
 early tail, R_z 4.2 kOhm                        46.3 / 47.6    31.8 / 28.9    0.8 / 7.4
 and the local delay at a third                  44.7 / 46.0    7.0 / 7.3      14.7 / 8.5
 early tail, short delay, R_z 3.3 kOhm           37.1 / 35.2    7.6 / 7.9      12.7 / 5.5
 and a 50 fF kick on the sink gate               34.2 / 33.8    13.3 / 12.3    57.0 / 65.4
==============================================  =============  =============  ==============

The noise bench was run on two of them, on the flattened schematic at
fast_hot: commit 35a38af gives 286.4 uV (op-amps 245.7 uV), and R_z of
3.3 kOhm 312.2 uV (275.3 uV). The early tail, the tail left floating, the
local delay and the kicks change only what happens at the edges, so they
leave the small-signal circuit, and with it the noise and its shares,
unchanged. The folding node pulled to VDD adds an off device on each
folding node, which the noise bench does not see. With the last candidate
the noise bench puts the pair at 44%, the sinks at 23%, the loads at 10%
and the cascodes at 1% of A1's noise at fast_hot (extracted, commit
b07c87a), the shares of note 36. Every switch of these candidates sits at a rail
with full gate drive. The folding node pulled to VDD keeps the cascodes off,
but the fold current above the pair's is only two tail units, so the node
comes back at 0.05 V/ns and the loads charge V1 for 20 ns.

The op-amp now takes the last candidate. An early tail switch (8u) and a
second tail ground device in series, both driven from onb through their own
inverters, fill the tail from its source before the sinks switch and still
ground it at the late edge. The local delay resistor is 7 kOhm (12.7 um), so
the switches follow the edge by 1.3 ns at slow_cold on the schematic. A
50 fF capacitor from an inverter on onblate kicks the sink gate up as the
sinks switch on. R_z is 3.3 kOhm (note 38).

On the extracted cell the settle row is met at every corner, but turn-on
and C_c's change are not. The sinks switch about 1 ns later than on the
schematic, and a kick from a VDD swing cannot follow the sources' rise
(0.22 V at slow_cold, 0.37 V at fast_hot) or the sinks' gate capacitance
over the corners: the capacitor that cancels the dip is near zero at
slow_cold and about 90 fF at fast_hot. 50 fF gives the smallest worst
turn-on of 0, 35 and 50 fF, each drawn and extracted, although 0 fF gives
11.3 / 10.1 ns at slow_cold and 44.0 / 40.1 ns at fast_hot. A kick that
follows the sources' rise, from a copy of a sink with its source cut in the
opposite phase, would need its drain cut as well, and was not tried. The
folding node, the tail and the sink gate were three attempts on turn-on and
C_c's charge, and both own rows stay in ``signoff/pending`` with their best
figures. The C_c change that the settle bench prints is read at 10 ns,
while the extracted op-amp is still turning on (it starts about 2 ns later
than the schematic), so on the drawn cell it ranks the candidates less well
than turn-on does.

38. The differential loop and the nulling resistor
--------------------------------------------------

The loop bench injected its common-mode test current in the same AC
analysis as its differential signal. The extracted cell is not exactly
symmetric (the X nodes carry 21.4 and 18.9 fF, the first-stage outputs
103.9 and 105.9 fF), so part of that current reached the differential
loop, which read 12 to 23% high in crossover at tt and a few degrees off
in margin (commit 35a38af at tt with the current set to zero in a copy of
the bench: 36.2 / 42.1 MHz against 41.1 / 51.7 MHz). Each injection now has its own AC
analysis.

R_z is rppd of the bias resistor's 1 um width, so it tracks 1/gm2 of the
constant-gm reference. On the flattened schematic at slow_cold, 0.94, 1.9,
2.8, 3.7 and 4.7 kOhm gave a crossover of 30.8 / 36.0, 32.1 / 38.0,
35.4 / 43.5, 41.9 / 54.2 and 52.9 / 70.2 MHz with 58.8 / 54.6, 72.9 / 71.1,
85.5 / 85.2, 95.7 / 95.2 and 101.7 / 98.9 degrees. Above about 2.5 kOhm
the zero falls under the crossover and lifts it, and above 4 kOhm it leaves
a doublet of about 6 ns in the settling. 3.3 kOhm is taken. Every MHz of
crossover that R_z buys widens the closed-loop noise band without lowering
the density, so the noise at fast_hot rose from 291.7 to 313.9 uV
(extracted). Only more gm1 raises the crossover at the same noise, which
the budget of note 36 prices.

On the drawn cell at slow_cold, with the bench before its fix, 2.6, 3.3 and
4.2 kOhm gave 34.6 / 41.2, 37.4 / 45.4 and 39.4 / 45.1 MHz with 55.0 /
55.7, 58.0 / 58.4 and 57.1 / 57.8 degrees (A1 / A2), against 90 degrees on
the schematic: the wiring of V1, from the cascode row to the drivers, the
loads and R_z, puts the pole 1/(R_z C1) near the crossover. These three
were the attempts on the crossover. With each injection in its own
analysis, 3.3 kOhm gives 36.0 / 44.1 MHz with 77.5 / 74.8 degrees at
slow_cold (CI's run of commit 2314335), so the margin row is met and the
crossover row, missed by A1, stays in ``signoff/pending``.

39. X at turn-on and the C_DC plate latch
-----------------------------------------

The settle bench reads X where the delayed phase crosses VDD/2. At
slow_cold it read 219 / 392 mV (A1 / A2) on the extracted op-amp of commit
35a38af, against 350 mV. The settle deck of that run, rerun with X2, o1,
C_12's switched plate and its C_DC plate saved, shows the sequence at A2's
edge. While A2 is off its X sits at 0.53 V CM. When p2 closes the X
switches, C_12's grounded plate shares its charge and X2 falls to 0.40 V
CM. The C_DC plate falls from VDD only after the latch that p2d resets,
about 2 ns after p2, so the bench reads X2 before that fall. The op-amp
itself starts about 7 ns after the phi edge, when both plates have moved
and X2 is at 0.21 V CM.

The latch that times the C_DC plates is now set and reset by p1 and p2
instead of p1d and p2d (commit 550f8f9). The plates still move only after
the X switches of their phase have closed, or while their switched plate is
grounded, so the charge balance is unchanged, and they move about 0.9 ns
earlier, before either op-amp starts. In the same run at slow_cold X reads
235 / 354 mV, and X's dip below ground over the edges falls from -50 to
-16 mV. The tone and response at tt move by 0.9 dB of THD (-96.9 dB) and
0.07 kHz. With the revised op-amp, which starts earlier, X reads 229 /
368 mV at slow_cold (note 37).

40. CMFB offset and the vbn bypass
----------------------------------

The CMFB amplifier's offset was 2.66 mV sigma over 300 seeds, so a new
mismatch draw of the 10-seed row (3.3 mV) failed about one time in eight,
and the bias's vbn bypass, which doubles the bias's settling after the
supply ramp, could not be removed without a new draw (note 32). The
amplifier's tail is now two units (20 uA), with four pair units and two
diode units a side and mirrors of two, every NMOS unit still 2u/1u. Its
transconductance to cmc (440 uS), its node levels and its slew current are
unchanged. It gives 2.03 mV over 300 seeds with the bypass and 2.09 mV
without (``make cmfb-offset``), and 1.90 mV over the 10 seeds of the row. Longer diodes (1.25 um) gave
1.80 mV but slowed the diode node and raised the CM ratio at tt from 0.57
to 0.61, and 1.5 um diodes to 0.73. The change costs 24 uW for the two
CMFBs at tt.

XCBN is removed. In a 6 us record of the whole filter at tt the output CMs
come within 0.5 mV of their final levels at 2.31 us instead of 3.00 us, and
within 0.2 mV at 2.75 us instead of 3.62 us. The late decay is the same in
both (0.58 to 0.60 every 250 ns), set by XCBP on vbp inside the core's
loop, which stays because it holds vbp against the op-amps' switch kicks.

41. Record lengths after the vbn bypass
---------------------------------------

With the CMFB offset at 2.09 mV sigma over 300 seeds (note 40), the vbn
bypass was removed, and the records that wait for the bias were cut by
0.75 us: cm from 3.28 to 2.53 us, amp_cm from 26 to 20 cycles, and the
settle bench and the model's settling run from 24 to 18 ordinary cycles.
Without the bypass, one cm seed at fast_hot stopped again on a too small
timestep at a phi1 edge (1.13 us), as in note 32. cm and amp_cm now set a
2 ns maximum step, which adds few steps because the clock edges already set
about 250 steps a period, and all 10 seeds at fast_hot then complete, with
a worst error of 42.1 mV (``signoff sim signoff/atalf.toml cm --corner
fast_hot --samples 10``, commit b07c87a with this change). Settle at 18
cycles reads as at 24 (31.2 / 31.6 ns at tt, 24.5 / 25.5 ns at fast_hot),
amp_cm 34.8 mV at tt, and the model's corner 0.03% from the transistors'
at tt.

CI's run of that state (commit 1c571cb with the layout picture, 72aec76)
took 23.8 minutes and 155.9 CPU-minutes, still over the aim of 150. The
loop deck, which had grown with its third AC analysis (note 38), now reads
its levels at 15 periods and takes 50 points a decade. clkorder steps at
100 ps at most instead of 50 ps, and cm ends at 2.28 us, where the output
CMs lie within 0.5 mV of their final levels. Between the two CI runs the
DM margins moved by 0.04 degrees or less, the crossovers by 0.1 MHz or
less, the clock figures by 4 ps or less and the cm errors by 0.3 mV or
less. Cutting opamp_op from 20 to 14 cycles was
tried and not taken, because A2's headroom moved by 3 mV. CI's run of
commit 2314335 then took 19.9 minutes of wall time and 136.0 CPU-minutes on
eight cores (``.ci/run`` in a fresh clone with an empty HOME), and would
need at least 68 minutes on two cores by its CPU time, which was not run.

42. Tone tolerance at slow_cold
-------------------------------

After the revised turn-on, tone at slow_cold gives a THD of -85.6 dB at
reltol 1e-3, the tolerance that CI runs (``signoff sim signoff/atalf.toml
tone --corner slow_cold``, commit b07c87a). The same deck at reltol 1e-4,
run outside CI, gives -99.9 dB, with the gain within 0.001 dB and the power
within 0.001 mW, and took 890 s of CPU. At tt in note 28 the two
tolerances ranked the other way round (-82.8 dB at 1e-4, -98.2 dB at 1e-3,
-100.5 dB at 1e-5), so at these levels the harmonics of a single run are
set by its integration error, and the THD row's margin (-50 dB) is read
from the worse of the two. The model's -105.1 dB at slow_cold now lies
5 dB under the 1e-4 figure. The model takes no level-dependent turn-on
term, and ``make linearity`` was not run again.

43. Corner crossings of the revised op-amp
------------------------------------------

``make crossings`` on commit b07c87a (extracted op-amp) met every settle,
DC gain, overdrive, margin and start-up row at the eight crossings (section
5 of the design review). Two rows miss. A1's input pair keeps 37.0 mV of
VDS - VDSAT at fast_hot_low (ff, 1.08 V, 85 C), against 57.7 mV at
fast_hot (1.32 V). The operating points of the two, printed from the
opamp_op deck, show the cause: the pair's well sits at VDD, so at 1.08 V
its source-bulk bias falls from 0.77 to 0.57 V, |VT| falls from 0.400 to
0.373 V and VSG from 0.550 to 0.509 V, while the folding node, set by the
replica, falls only from 0.299 to 0.285 V. The pair's VSD falls from 252
to 225 mV against a VDSAT of 194 and 187 mV. A folding node that tracks the
pair's well bias, or a pair whose well follows its tail with a longer
channel, would hold the margin, and neither was tried. The CM ratio misses
at slow_cold_bcs (0.71, A2 after the minus kick) and fast_hot_wcs (1.04, A1
after the plus kick), where the three corners give 0.23 to 0.37. That was
not analysed. Both stay open in ``signoff/pending``.

44. Noise attempts against the budget
-------------------------------------

Three sizings from the levers of note 36 were run on commit e91b1ca, each
in its own copy of the project. The noise figures are the noise bench's at
85 C, and every other figure is from ``signoff sim signoff/atalf.toml
BENCH --corner C``. The starting point is 295.0 / 279.1 / 313.9 uV at tt /
slow_cold / fast_hot on the extracted op-amp, 312.2 uV at fast_hot on the
schematic.

The first attempt doubled the pair's length (64u/1u) to cut its 1/f part.
The drawn cell was not redrawn, so the figure is the bench's schematic one.
It gave 330.7 uV at fast_hot instead of 312.2 uV. The 1/f part fell only
from 114.4 to 107.9 uV, and A1's sampled white noise rose from 254.4 to
279.1 uV. An operating point of the noise deck at fast_hot shows the cause:
the pair runs in moderate inversion (about 104 uA through 64u/0.5u), so
halving W/L moves it further toward strong inversion, and its gm falls
from 1.078 to 0.823 mS while its gate capacitance rises from 215 to
496 fF. The sinks' share then rises, and n_f with it. A longer pair only
pays with a wider one as well, at four times the gate area on X.

The second attempt raised A1's level 1.5 times in the network. C_d went
from 6 to 4 units, so C_F1 follows at 1.378 pF and C_F2 at 3.718 pF, with
C_IN, C_FB and C_12 unchanged and the response unchanged (o1 peaks at 1.02
of the output instead of 0.68). The op-amp and its drawn cell are those of
commit e91b1ca. The results are listed below (extracted op-amp).

=====================================  ===================  ===================  ===================
 figure                                 tt                   slow_cold            fast_hot
=====================================  ===================  ===================  ===================
 noise (uV)                             236.4                224.1                251.2
 kT/C, op-amps, 1/f (uV)                115.4, 206.3, 96.1   110.1, 195.2, 97.0   121.7, 219.7, 95.4
 settle, A1 / A2 (ns)                   --                   44.95 / 32.8         28.0 / 24.1
 X at the delayed phase, A1 / A2 (mV)   --                   200 / 440            266 / 534
 DM crossover, A1 / A2 (MHz)            --                   31.8 / 48.7          --
=====================================  ===================  ===================  ===================

The power at tt fell from 0.992 to 0.984 mW (sweeps/power.toml). Noise is
met at tt and slow_cold and misses by 1.2 uV at fast_hot, but A1 settles
in 44.95 ns at slow_cold against 40, because A1's feedback factor falls
from 0.487 to about 0.42 while its step grows 1.5 times. The settle
waveforms show where the time goes. At 30, 50 and 70 ns after the edge
A1's differential error is 1.48, 0.235 and 0.065 mV, while the output CM is
still 66, 22 and 9 mV from its final level, and the same run at commit
e91b1ca has 0.46, 0.10 and 0.027 mV against 62, 18 and 7 mV. The
differential error therefore follows the CM loop's recovery after turn-on
(about 20 ns), through the two sides' different second-stage gain, and
grows with A1's swing and its slower differential loop. It stays until the
turn-on keeps C_c's charge (note 37). With C_d at 5 units (k = 1.2, its
C_DC as two units and a 9.1 um square) noise at fast_hot is 282.9 uV and A1
settles in 41.05 ns at slow_cold, so neither row is met. Halving the CMFB's
C_I with k = 1.5, to speed the CM loop, gave 45.65 / 37.75 ns at slow_cold,
no better.

The third attempt added a first stage a third larger to the network of the
second (tail 20 units, pair 85.32 um, sinks 49.08 um, cascodes 40 um, loads
and kick capacitor in proportion), drawn and extracted in its own copy.
Noise at fast_hot rose to 255.4 uV. The 1/f part fell from 95.4 to
84.8 uV, but A1's sampled white noise rose from 283.9 to 299.1 uV, as
more gm1 at the same C_c widened the loop and its noise bandwidth, which
was not analysed further. At
slow_cold A2's output CM then stayed 113 mV from VDD/2 at its sampling
instant and A1 settled in 43.95 ns, so the loads and the CMFB's range did
not follow the scaling either. Its DM loops crossed at 43.2 and 62.8 MHz
at slow_cold, against 31.8 and 48.7 MHz for the network alone, with the CM
margin down to 48.3 degrees. It also needs about 0.08 mW more at tt.

The noise row therefore stays open. The best figure that keeps every met
row is today's 313.9 uV at fast_hot. The network of the second attempt
brings it within 1.2 uV of the row at 0.984 mW, and can be taken only once
the CM recovery after turn-on is fast enough for A1's settle, which is the
open turn-on row.

45. Sink switches at the drains
-------------------------------

The sinks' cut sources rise to about vbnloc less VT while off, and their
fall at turn-on pulls vbnloc down through the sinks' gate capacitance
(note 37). A switch at each sink's drain instead of its source keeps the
source and gate still, so the kick capacitor and its inverter were removed
and the replica and reference switches moved to the drain side as well.
Drawn and extracted in its own copy of commit e91b1ca, it made the turn-on
worse. At slow_cold C_c's change rose from 136 / 144 to 150 / 156 mV
(A1 / A2) and the folding node's rise while off from 130 / 151 to 206 /
214 mV, and at fast_hot to 294 / 301 mV and 279 / 294 mV, with turn-on at
25 to 29 ns. With its sink cut at the drain the folding node has nothing
left to hold it, so it floats up further through the cascodes and takes
that charge from V1. The source switch's own sink absorbed part of it. A
network change at the same time (note 44) gave the same at slow_cold. The
switches stay at the sources.

46. X and the input pair at the op-amp's start
----------------------------------------------

The settle bench reads X where the delayed phase crosses VDD/2. The
op-amp's first local device, the early tail switch, moves only when its
drive (onbearly) crosses VDD/2, 1.26 ns later at slow_cold, and the rest
of its switches 2.4 ns later. A rerun of the settle deck at slow_cold with
A2's clock, latch, C_DC plate and tail nodes saved (commit e91b1ca)
gives that sequence, timed from the start of phi2's edge. The raw phase p2
crosses VDD/2 at 1.15 ns, the latch flips by 1.7 ns, and C_12's C_DC plate
falls from 1.9 to 3.0 ns. Over that time X2 falls from 0.548 V to 0.375 V
at the delayed phase (2.25 ns) and to 0.256 V at the op-amp's start
(3.52 ns). X is therefore read at the
op-amp's start as well, and the own row turnon_x holds it to 350 mV at
slow_cold. It reads 189 / 256 mV there (A1 / A2), and 276 / 361 mV at tt
and 318 / 429 mV at fast_hot, where the higher supply leaves the pair more
room.

The pair counts as conducting once its source-gate voltage is within
50 mV of its final value, read from the op-amp's start (own row
turnon_pair, at most 3 ns). It takes 3.4 / 3.7 ns at slow_cold, 2.6 /
2.8 ns at tt and 2.05 / 2.2 ns at fast_hot. At slow_cold the saved nodes
show why. While off, the tail source's upper node (tailsw) sags to 0.75 V
through the tail source into the grounded tail, so the source conducts
only after the early switch has lifted tailsw back to 1.03 V, 0.5 ns after
the start. The tail itself dips to -0.16 V over that time and then fills
at the tail current, about 0.7 V in 2.3 ns. A tail source whose upper node
stays at VDD while off would remove the first part, and it was not tried.

A second attempt made the early switch three times wider (24u) with its
driver doubled, drawn and extracted in its own copy of commit 61d89f3 (DRC
and LVS passed). The pair then conducts after 3.05 / 3.3 ns at slow_cold,
2.35 / 2.55 ns at tt and 1.8 / 1.95 ns at fast_hot, settle falls to 36.5 /
36.95 ns at slow_cold and C_c's change to 125 / 134 mV. It was not taken,
because A2's turn-on then reads 247 ns at tt and slow_cold. In the settle
bench's stretched phase A2's output CM settles 49.0 and 47.7 mV under
VDD/2 at tt and slow_cold in CI's run of commit c6499f5, and with the wider
switch 55.6 and 56.8 mV, outside the turn-on band for the rest of the
window. The turn-on figure of A2 therefore rests on a level 1 to 2 mV
inside the band, which is the stretched phase's own CM error, not its
turn-on.

A third attempt kept the early switch and added a 1u/5u PMOS source on vbp
that feeds tailsw with about 2 uA, so that tailsw stays nearer its on
level while off.
It gave 3.4 / 3.65 ns at slow_cold, 2.55 / 2.75 ns at tt and 2.0 /
2.15 ns at fast_hot, with every other settle figure within 2.5 mV or
0.25 ns of commit c6499f5, so it was not taken either. The tail's fill at the
tail current (about 2.3 ns at slow_cold) sets most of the time, and only
more tail current or a smaller tail node would shorten it. The row stays
open in ``signoff/pending``.

47. CMFB amplifier at low power, and the CM ratio at two crossings
------------------------------------------------------------------

The budget of note 36 counts on both CMFB amplifiers at about 48 uW
instead of 0.154 mW. A five-transistor amplifier cannot drive cmc
directly, because cmc sits at 0.72 to 0.93 V while a PMOS pair with its
gates at ground has its tail at 0.44 to 0.48 V. A mirrored version at
10 uA met the offset (1.87 mV) but moved too little charge at each turn-on
(cm_ratio 7.97 / 2.56 at tt). The best version switches the tail with on:
two tail units at 5/8 of the reference while on, a 1u/5u idle source, the
loads and mirrors at 1.25 um, the pair and capacitors unchanged. It takes
55.6 uW for both amplifiers at tt (sweeps/power.toml on the schematic,
0.828 mW for the whole IP against 0.956 mW in the same run of commit
e91b1ca), and its offset is 1.95 mV sigma over 300 seeds (``make
cmfb-offset``). amp_cm reads 27.4 mV at tt against 20.6 mV, both on the
schematic.

The benches that probe the cell's inner nets stop on the schematic view
(``signoff/pending``, bench_schematic_names), so cmratio, settle and loop
were run from copies of their decks whose only change is the net names.
On the schematic the new amplifier gave CM ratios of 0.87 / 0.82, 0.48 /
0.52 and 0.79 / 0.76 at tt, slow_cold and fast_hot (A1 / A2) against
0.94 / 0.84, 1.27 / 1.41 and 0.88 / 0.79, and 3.46 / 3.07 at fast_hot_wcs
against 1.02 / 1.33. The peak CM overshoot from the
third cycle after the plus kick rose from 17 to 18 mV to 25 to 29 mV at tt,
fast_hot and fast_hot_wcs, and turn-on was 0.2 to 3.5 ns slower at every
corner. Because A1's settle at slow_cold follows the CM recovery (note 44)
and lies 2 ns inside its row, this amplifier was not drawn, and the
0.1 mW it saves is not taken. Loads at 1.5 um raised the late overshoot to
44 / 34 mV at fast_hot, loads at 1 um gave 2.47 mV of offset over 30 seeds,
a kick capacitor onto cmc held at one corner only, and a C_I of 3 or 5 units
raised the ratios.

The same saved nodes (cmc, the output CM and sum) explain the CM ratio of
0.71 at slow_cold_bcs and 1.04 at fast_hot_wcs on the extracted op-amp
(note 43). The ratio is set by an overshoot two or three cycles after the
kick, not by a slow first correction. At the sampling instant after the
plus kick the output CM is still rising, by 1.2 mV/ns at fast_hot_wcs and
3.6 mV/ns at slow_cold_bcs against under 0.2 mV/ns in a settled cycle,
while cmc is already past its final level (0.940 against 0.919 V at
fast_hot_wcs). The output CM lags cmc within the on phase through the
control loads, so the plates hand the integrator the charge of a level that
is still moving, and the next phase over-corrects. At slow_cold_bcs cmc
must climb about 250 mV within one phase. These waveforms are from the
schematic, where the ratio is higher than on the drawn cell at every corner.

48. Linearity after the revised turn-on
---------------------------------------

``make linearity`` was run again on commit e91b1ca. The model gives a THD
of -110.5, -105.8 and -124.9 dB at 0.5 Vpp with its noise off at tt,
slow_cold and fast_hot, and the tone bench, which runs at reltol 1e-3,
gives -86.2, -85.6 and -101.5 dB. Its decks were run again by ngspice
outside CI at reltol 1e-4 (-103.7, -99.9 and -103.2 dB) and 1e-5 (-105.6,
-105.9 and -105.4 dB). At 1e-3 a false second harmonic near -88 dBc sets
the THD at tt and slow_cold. At 1e-5 the third harmonic sets it, at -109.4,
-108.1 and -106.1 dBc, and the model's third harmonic lies within 1 to
2.3 dB of these at tt and slow_cold.

The settle deck at slow_cold was run with input steps of 0.28, 0.56 and
0.84 V. The share of each op-amp's level still missing at the sampling
instant changes by 1e-6 or less over the tone's swing (2.47e-4 for A1,
1.97e-4 for A2, against 2.29e-4 and 1.90e-4 from model_corner). A
level-dependent term fitted to it moved the model's THD at slow_cold to
-104.5 or -114.5 dB, depending on the fit, away from the transistors'
-105.9 dB, so the model takes no level term. At fast_hot the third harmonic
stays at -107.2, -104.9 and -106.1 dBc over the three tolerances, 20 dB
over the model's, so it is the circuit's. The settle shares there are near
1e-5, which a run at reltol 1e-4 cannot resolve, and its cause was not
found. The linearity report and both plots now name each transistor run's
reltol.

49. Output common mode with the signal and mismatch
---------------------------------------------------

The cm bench reads the output CM with the input at vcm, and its ten
mismatch seeds run at tt, slow_cold and fast_hot. With a signal and
mismatch A2's output CM left the 50 mV band at the low supply and high
temperature. A run of the whole filter with the THD row's 100 kHz tone
from the eighth period, read over the 80 samples after 16 periods of the
tone, gave 52.9 mV for seed 5 of ten at ss, 1.08 V, 85 C with wcs passives,
and 52.7 mV for the worst seed at tt, 1.08 V, 85 C (``signoff sim`` of a
scratch bench on commit 91d87c7, extracted op-amp). A2's CM always lay
under VDD/2, and A1's within 30.1 mV.

A2's CM follows its differential output. A straight line fitted to the
samples of seed 5 at ss, 1.08 V, 85 C gives -21.5 mV/V, from about 0.27 V
of output to -0.27 V, so the 0.5 Vpp tone adds 5.7 mV at the positive crest.
The same seed with a 200 kHz tone lies on the same line within 0.3 mV once
settled, so the error follows the output level, not its rate: every phase
starts from VDD. The residual from the line is 1.7 mV 16 periods after the
supply ramp starts, 1.0 mV at 20 and 0.5 mV at 30, as the bias settles.

The cmtone bench therefore drives a 0.5 Vpp tone of 32 samples a period
(250 kHz, 0.26 dB down), started 2.5 periods in, so that both extremes of A1
and of A2 lie inside the 29 samples from period 20 on. The 100 kHz tone
would need 60 samples after period 20 for the same, at 1.6 times the CPU
time. The bench fails when an extreme lies at the record's end or the
output swings less than 0.5 Vpp. Its own row, cm_tone, takes ten seeds at
tt and ss, both at 1.08 V and 85 C. On commit 91d87c7 it reads 39.0 to
52.8 mV at tt and 38.7 to 53.0 mV at ss (A2, seed 5 the worst at both),
with A1 at 15.0 to 31.8 mV. The tone bench now also reads both op-amps' CM
over its 80 samples (own row cm_signal).

50. Three attempts at A2's output CM with the tone and mismatch
----------------------------------------------------------------

Note 49 traced A2's CM error to three parts, of which the timing part is
the largest: C_P and C_M are released from ground by onb, at the turn-on
edge, while the outputs are already falling from VDD, so their VDD
reference lies under VDD by an amount that follows the switching instants.
Three changes were tried, each in a working copy of commit 133caf4 and run
by ``signoff sim`` with the extracted op-amp in both positions; those marked
as edited ran the same decks with capacitor sizes changed in the extracted
netlist. Each met cm_tone and each made another row worse, so none is
taken and cm_tone stays in ``signoff/pending``.

1. A timed reset (commit d82a348, reverted). The ground switches took a
   reset of their own, a NOR of on and a timer ramped by a 2.5 uA source
   while the op-amp is off; reset rose 1.2 to 1.8 ns after on fell and fell
   26, 36 and 21 ns later at tt, slow_cold and fast_hot, while the outputs
   rested at VDD (settle decks with reset and timer saved). A first timer
   at 1.25 uA let reset fall only 7 ns before the next turn-on at
   slow_cold, and a PMOS that snapped the timer to VDD once reset fell
   stopped ngspice twice on a too small timestep at that instant; the
   NOR's timer input became a weak 0.3u/2u device. With C_I at 600 fF,
   cm_tone read 19.3 mV at worst (was 52.8) and turn-on 14.75 / 25.75 /
   8.75 ns, but cm_ratio rose from 0.23 / 0.37 / 0.22 to 0.44 / 0.37 /
   0.48 and the crossing fast_hot_wcs gave 1.68 against the 1.04 listed
   (0.35 for the present circuit in the same kind of run). After the plus
   kick there the CM lay 135, 51.6, -7.7 and -11.2 mV from its final level
   at successive samples: the output CM lags cmc within the phase (note 47).
   The release at the edge put the outputs' early fall, which follows cmc,
   into the reference, and that term is the likely damping that the new
   reset removed; no run isolated it. C_I at 450 fF (edited) over-corrected
   at slow_cold_bcs (1.03 against 0.71) and let A2's CM undershoot past
   -50 mV at fast_hot, so turn-on read 24.1 / 26.2 ns there; 540 fF gave
   cm_ratio 0.59 at slow_cold. C_I at 570 fF with C_F at 19 fF, which
   keeps cmc's kick at turn-on, C_F VDD / C_I, as it was, passed every row
   of CI's run of commit d82a348 that is met now: output CM 15.7 mV at
   worst over the 10 seeds at the three corners (was 42.8), cm_tone 19.3
   mV, cm_ratio within 0.5, power 0.994 mW at tt. ``make cm-crossings``
   gave 17.5 mV at worst over the twelve crossings without mismatch. But
   its amp_cm row read 269.5 mV at slow_cold against 50 (31.3 now): after
   the supply ramp A2's CM swung between -519 and +525 mV over the first
   ten cycles, with cmc between 0.17 and 0.81 V, and settled only at the
   eleventh, where amp_cm reads from the tenth. The crossing fast_hot_wcs
   read 1.11 and slow_cold_bcs 0.60.
2. C_CM 4.5% under C_P and C_M (9.77 um), without the timed reset, lifts
   the CM target by 2.25% of VDD. It gave 11.1 / -8.7 mV (A1 / A2) at tt
   (edited) and cm_tone 27.9 mV at worst, with cm_ratio 0.22 / 0.35 / 0.22, but
   turn-on 23.1 / 18.2 ns at tt, 33.05 / 27.15 ns at slow_cold and 10.35 /
   10.2 ns at fast_hot against the listed 17.6 / 14.7, 27.5 / 23.4 and 8.5
   / 8.8: the CM approaches VDD/2 from above, and a target nearer +50 mV
   reaches the 50 mV band later.
3. An earlier version of attempt 1, on a redrawn cell with vss shields
   between its routing groups and a 60 fF sink kick, reached 3.5 / 5.5 mV
   at tt but 1.0012 mW at tt against 1.0.

The timed reset removes the timing part, and what is left to solve is the
CM loop it leaves: underdamped after a kick at fast_hot_wcs and slow to
start at slow_cold. ``make cm-crossings`` runs the tone at the twelve
crossings of supply and temperature with tt, ss and ff outside CI.

CI's run of commit 8715a95, with the cmtone row's 22 runs, took 2396 s of
wall time on eight cores and 264 CPU-minutes; on two cores that is at
least 132 minutes, past the 120 minutes within which a run lands. CI's time is not reduced in
this change.
