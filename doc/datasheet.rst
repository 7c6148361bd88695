.. ============================================================================
.. datasheet.rst : ATALF channel filter datasheet
.. ============================================================================

ATALF channel filter
====================

1. Description
--------------

ATALF is a fully differential second-order switched-capacitor low-pass
filter for the baseband channel of a narrowband receiver on IHP SG13G2. Its
-3 dB frequency is 500 kHz at an 8 MHz two-phase clock, and it runs from the
bare 1.2 V supply with no clock boosting and no charge pumps. Both
integrators are switched-opamp integrators: each op-amp is turned off through
its bias in place of a series output switch, its inputs sit at ground and its
outputs at VDD/2, and every switch is one NMOS near ground or one PMOS near
VDD with full gate drive. Half-size capacitors switched between the rails
(C_DC) cancel the common-mode charge of the input capacitors, as in Analog
Circuit Design (1999), "1V switched-capacitor filters", eq. 2 to 4. The input
and the output are return-to-zero: valid while the driving op-amp is on and
at VDD while it is off.

The filter is a biquad of two integrators. A1 is on in phase 1 and
integrates the input on C_F1 with the damping capacitor C_d across it, which
is reset in phase 2 and makes the first integrator lossy. A2 is on in
phase 2, integrates A1's output through C_12 on C_F2, and feeds back through
C_FB. Each op-amp carries its own switched-capacitor common-mode feedback.

.. code-block:: text

                   phase 2 valid                                            phase 2 valid
   vinp, vinn ──C_IN──┬──> x1 ──[A1, on in phase 1]── o1 ──C_12──> x2 ──[A2, on in phase 2]── o2 ──> voutp, voutn
               C_DC ──┤      C_F1, C_d (lossy)                C_DC ──┤      C_F2              │
                      └───────────────────── C_FB, C_DC <─────────────────────────────────────┘

   atalf_clk: phi1, phi2 -> p, pb, pd, pdb of each phase     atalf_bias: constant gm, start-up -> vbp, vbn, vbc
   atalf_vcm: rppd divider -> vcm for the neighbours         atalf_amp: op-amp with its switched-capacitor CMFB

The network's charge equations give, with a = C_F1 + C_d and b = C_F1,

.. code-block:: text

   V2/Vin = C_IN C_12 z^-1 / [ (a - b z^-1) C_F2 (1 - z^-1) + C_FB C_12 z^-1 ]

so the DC gain is C_IN/C_FB = 1. The capacitors are placed by the design
script for matched-z Butterworth poles at a 500 kHz corner, in 251.7 fF
units.

.. list-table:: Capacitors per side
   :header-rows: 1

   * - Capacitor
     - Value (pF)
     - Built as
   * - C_IN, C_FB, C_12
     - 1.007 each
     - 4 units
   * - C_d
     - 1.510
     - 6 units
   * - C_F1
     - 2.068
     - 8 units and one 5.95 um trim
   * - C_F2
     - 2.479
     - 9 units and one 11.875 um trim
   * - C_DC
     - half of C_IN, C_FB, C_12 and C_d
     - 2, 2, 2 and 3 units

2. Pins
-------

The filter top ``atalf_filter`` has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - differential return-to-zero input, valid in phase 2, at VDD in phase 1
   * - voutp, voutn
     - output
     - differential return-to-zero output of A2, valid in phase 2, at VDD in phase 1
   * - vcm
     - output
     - VDD/2 from the rppd divider, for the preceding stage and the sampling ADC
   * - phi1, phi2
     - input
     - two-phase non-overlapping clock, 8 MHz, rail to rail
   * - en
     - input
     - high enables the bias, the divider and the clock buffers
   * - vdd, vss
     - supply
     - 1.2 V core supply and ground

3. Operating conditions
-----------------------

Every figure of section 4 holds under the conditions below, which the
testbenches apply.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - supply
     - 1.08 to 1.32 V, 1.2 V typical, reached by a 0.25 us ramp from 0 V
   * - temperature
     - -40 to 85 C
   * - clock
     - 8 MHz, each phase 58.5 ns high at half supply (59.5 ns between the feet
       of its 1 ns edges), 4 ns apart at half supply (3 ns between the feet),
       through 100 ohm
   * - input
     - see section 5, through 500 ohm, common mode at vcm
   * - load on each output
     - 1 pF (the next stage's C_IN), and 1 pF on vcm
   * - corners
     - tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs resistors and
       capacitors), fast_hot (ff, 1.32 V, 85 C, bcs resistors and capacitors)

Phases 59.5 ns high and 3 ns apart at half supply fail the power row at tt
and move the output common mode past its limit with mismatch.

4. Electrical characteristics
-----------------------------

The table gives the filter's characteristics at the three corners. Every
figure comes from CI's ``signoff run signoff/atalf.toml`` of commit c6499f5,
run by ``.ci/run`` in a fresh clone. In every whole-filter bench both op-amp
positions hold the extracted atalf_amp and the other blocks their
schematics with estimated wire loads. The noise figure is an estimate: the
kT/C of each switched capacitor folded into 0 to 4 MHz, plus each op-amp's
``.noise`` in its on-state loop, weighted by the filter response. The noise
row, the output CM row with a 0.5 Vpp tone and mismatch at 1.08 V and
85 C, and four of the settling budget's own bounds (turn-on, C_c's
change, the pair's conduction at the op-amp's start and the DM crossover)
miss their limits, and section 8 gives their reasons.

.. list-table:: Electrical characteristics
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - -3 dB frequency (kHz)
     - 460 to 540
     - 499.3
     - 498.2
     - 499.2
     - extracted op-amp
   * - gain at 50 kHz (dB)
     - -0.5 to 0.5
     - -0.021
     - 0.016
     - -0.048
     - extracted op-amp
   * - attenuation at 2 MHz (dB)
     - at least 20, tt
     - 22.53
     -
     -
     - extracted op-amp
   * - tone gain at 100 kHz, 0.5 Vpp (dB)
     - -0.5 to 0.5
     - -0.008
     - -0.008
     - -0.017
     - extracted op-amp
   * - THD at 100 kHz, 0.53 Vpp output, 80 samples (dB)
     - at most -50 (-60 at tt, stretch)
     - -86.2
     - -85.6
     - -101.5
     - extracted op-amp
   * - output swing of the THD tone (Vpp)
     - at least 0.5
     - 0.529
     - 0.530
     - 0.529
     - extracted op-amp
   * - supply power (mW)
     - at most 1.0, tt
     - 0.992
     -
     -
     - extracted op-amp
   * - output noise, 1 to 500 kHz, 85 C, estimate (uV rms)
     - at most 250
     - 295.0
     - 279.1
     - 313.9
     - extracted op-amp, missed
   * - output CM error, A1 / A2 (mV)
     - at most 50
     - 15.4 / 35.0
     - 8.3 / 31.5
     - 21.5 / 33.9
     - extracted op-amp
   * - output CM error, 10 mismatch seeds, no signal, worst (mV)
     - at most 50
     - 42.8
     - 39.5
     - 41.9
     - extracted op-amp
   * - settling of a 0.25 V step to 0.1%, A1 / A2 (ns)
     - at most 40
     - 31.2 / 31.6
     - 37.9 / 38.0
     - 24.5 / 25.5
     - extracted op-amp
   * - turn-on to the output CM within 50 mV, A1 / A2 (ns)
     - at most 8
     - 17.6 / 14.7
     - 27.5 / 23.4
     - 8.5 / 8.8
     - extracted op-amp, missed
   * - C_c's change to 10 ns after the edge, A1 / A2 (mV)
     - at most 10
     - 118 / 126
     - 136 / 144
     - 61 / 77
     - extracted op-amp, missed
   * - X common mode at the op-amp's start, A1 / A2 (mV)
     - at most 350, slow_cold
     -
     - 189 / 256
     -
     - extracted op-amp
   * - op-amp start to the pair within 50 mV of its final VSG, A1 / A2 (ns)
     - at most 3
     - 2.6 / 2.8
     - 3.4 / 3.7
     - 2.05 / 2.2
     - extracted op-amp, missed at slow_cold
   * - DM loop crossover, A1 / A2 (MHz)
     - at least 45
     - 48.8 / 61.0
     - 36.0 / 44.1
     - 64.4 / 81.2
     - extracted op-amp, missed at slow_cold
   * - DM loop phase margin, worst of A1 and A2 (deg)
     - at least 65 (row: 45)
     - 76.8
     - 74.8
     - 77.4
     - extracted op-amp
   * - CM loop phase margin, worst of A1 and A2 (deg)
     - at least 45
     - 73.2
     - 71.8
     - 72.0
     - extracted op-amp
   * - output CM error with the THD tone, A1 / A2 (mV)
     - at most 50
     - 16.9 / 40.8
     - 9.3 / 36.3
     - 23.4 / 40.9
     - extracted op-amp, CI run of commit 8715a95
   * - output CM error, 0.5 Vpp tone, 10 seeds at 1.08 V and 85 C, worst (mV)
     - at most 50
     - 52.81
     - 52.97
     -
     - extracted op-amp, CI run of commit 8715a95, ss in the slow_cold column, missed
   * - CM error ratio a cycle after a cmc kick
     - at most 0.5
     - 0.23
     - 0.37
     - 0.22
     - extracted op-amp
   * - op-amp DC gain at the end of an on phase (dB)
     - at least 60
     - 73.3
     - 76.2
     - 69.5
     - schematic replica at the extracted levels
   * - least VDS - VDSAT of the signal path (mV)
     - at least 50
     - 70.5
     - 63.5
     - 57.7
     - schematic replica at the extracted levels
   * - CMFB input offset, sigma of 10 seeds (mV)
     - at most 3.3, tt
     - 1.90
     -
     -
     - schematic
   * - bias current 5 us after a 0.1 or 100 us ramp, least (uA)
     - at least 4
     - 9.63
     - 5.87
     - 14.91
     - schematic
   * - clock non-overlap at the buffer outputs (ns)
     - at least 2
     - 3.69
     - 3.63
     - 3.77
     - schematic, whole filter
   * - model -3 dB frequency against the transistors (%)
     - at most 3
     - 0.03
     - 0.29
     - 0.03
     - model and extracted op-amp
   * - model -3 dB frequency (kHz)
     - 460 to 540
     - 499.57
     - 499.54
     - 499.42
     - model
   * - model gain at 50 kHz (dB)
     - -0.5 to 0.5
     - -0.005
     - -0.005
     - -0.006
     - model

The drawn op-amp's own row, from CI's ``signoff run signoff/atalf_amp.toml``
of the same commit, gives a worst output CM error of 34.8, 31.3 and 34.1 mV
at tt, slow_cold and fast_hot (limit 50 mV). The cell measures 163.2 x
391.1 um, with zero DRC errors and an LVS match of 108 devices.

The supply power at tt splits by branch as the table below gives, from the
power bench (``signoff sim sweeps/power.toml power --corner tt``, commit
b07c87a, extracted op-amp). It runs the tone deck with each block on a
sensed supply and each op-amp channel that ends on VDD sorted by the net at
its other end, over the tone bench's 80 periods. The branches sum to the
supply's power within 0.1%.

.. list-table:: Supply power by branch at tt
   :header-rows: 1

   * - Branch
     - Power (mW)
   * - first stages of A1 and A2 (tail, loads, sink gate, cascode replica)
     - 0.252
   * - second stages of A1 and A2
     - 0.346
   * - CMFB amplifiers, running continuously
     - 0.156
   * - output pull-ups (each output returned to VDD every period)
     - 0.098
   * - network C_DC plate drivers and their latch
     - 0.050
   * - bias
     - 0.036
   * - op-amp and CMFB switch drive
     - 0.028
   * - clock buffers
     - 0.015
   * - VCM divider
     - 0.012
   * - total
     - 0.992

5. Timing
---------

The receiver supplies phi1 and phi2. The clock buffers (``atalf_clk``)
derive for each phase a raw copy (p, pb) and a copy delayed by 0.89 to
1.15 ns (pd, pdb), and order every edge as the table below gives. The raw
phases of the two clocks stay 3.63 ns apart or more at every corner.

.. list-table:: Edge order
   :header-rows: 1

   * - Step
     - At the end of a phase
     - At the start of the next
   * - 1
     - sampling switches to ground open (raw phase)
     - x switches of the new integrator close (raw phase)
   * - 2
     - x switches of the ending integrator open
     - C_DC plates move (raw phase, through their latch)
   * - 3
     - its op-amp turns off (delayed phase)
     - its op-amp turns on (delayed phase)

The input comes from an upstream stage of the same kind. It holds its valid
level from the start of phase 2 until at least 2 ns after phi2 falls, then
rises to VDD with a 2 ns edge through 500 ohm and settles early in phase 1.
The filter takes its sample when the raw phase-2 switches to ground open,
just after phi2 falls. Between 1 ns before phi2 falls and that instant the
input moves by at most 5.3e-5% of a step. The output is read 1 ns before phi2
falls. A next stage of the same kind samples it just after phi2 falls, when
A2's output common mode lies further from VDD/2.

6. Typical curves
-----------------

The plots below are typical curves. Each names, in its generator's
docstring under ``doc/plots/``, the command that makes its input, and each
figure here names the run that made it. The netlist is the extracted
atalf_amp in both op-amp positions with the other blocks from their
schematics, and the model plots are the real-number model.

.. list-table::
   :header-rows: 1

   * - Curve
     - File
     - Run and source
   * - Sampled response at tt, slow_cold and fast_hot, against the ideal
       network
     - doc/plots/response_corners.png
     - ``signoff sim signoff/atalf.toml response --corner C`` at each corner,
       commit e49c91e, extracted op-amp
   * - Sampled response at tt
     - doc/plots/response.png
     - CI's ``signoff run`` of commit 8a8a539, tt, extracted op-amp
   * - Settling of A1 and A2 turned on into a 0.25 V step
     - doc/plots/settle.png
     - CI's ``signoff run`` of commit 2314335, tt, extracted op-amp
   * - Output CM error of the 10 mismatch seeds at each corner
     - doc/plots/cm_seeds.png
     - CI's ``signoff run`` of commit 2314335, extracted op-amp
   * - THD and SFDR against output amplitude, model at three corners, with
       the transistors' 80-sample THD
     - doc/plots/linearity.png
     - ``make linearity``, commit e91b1ca, model (parameters from
       model_corner) and extracted op-amp (tone at reltol 1e-3)
   * - Output spectrum of the model's 4096-sample record and of the
       transistors' 80 samples at tt
     - doc/plots/spectrum.png
     - ``make linearity``, commit e91b1ca
   * - Output noise density of the model, 16 records a corner
     - doc/plots/noise_spectrum.png
     - ``make noise-spectrum``, commit e49c91e, model
   * - Layout of atalf_amp
     - doc/plots/layout.png
     - ``make layout-plot``, commit 72aec76

.. image:: plots/response_corners.png
.. image:: plots/settle.png
.. image:: plots/cm_seeds.png
.. image:: plots/linearity.png
.. image:: plots/spectrum.png
.. image:: plots/noise_spectrum.png
.. image:: plots/layout.png

7. Real-number model
--------------------

The model (``model/atalf_filter.sv``) is the network's per-cycle charge
equations in real arithmetic, one update of each integrator per clock period
on the sample strobe. For each op-amp phase it solves the settled output
with a gain that depends on the output level, 1/A(V) = e0 + e2 V^2 + e4 V^4,
scales it by (1 - settling error), sets the x voltage that charge
conservation then gives, and adds the seeded noise of the op-amp at its input
and the kT/C charge of the integrator's switched capacitors. Its ports are
the strobe, a reset, the differential input level of each period, the
differential output sample and the parameter set.

The ``model_corner`` and ``model`` benches take every parameter from block
simulations at the bench's own corner: the capacitors from the netlist, the
gain against output level from a DC sweep of the extracted atalf_amp in its
on-state loop, the settling error of each position from a whole-filter run
with one stretched phase per op-amp (the share of the step left at the
ordinary sampling instant), and the noise from ``.noise`` of each on-state
loop. The table gives them as CI's run printed them.

The op-amps of A1 and A2 have the same gain parameters, because the DC
sweep sees no capacitor. With the revised op-amp every settling error is positive, where the
earlier op-amp gave negative ones at slow_cold (design note 33). The noise parameters are at the corner's own
temperature.

.. list-table:: Model parameters from CI's run of commit 2314335
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - C_IN, C_FB, C_12 per side (fF)
     - 998.5
     - 1098.3
     - 898.6
   * - C_d (fF)
     - 1497.7
     - 1647.5
     - 1347.9
   * - C_F1 (fF)
     - 2050.0
     - 2255.0
     - 1845.0
   * - C_F2 (fF)
     - 2458.1
     - 2703.9
     - 2212.3
   * - C_x1 / C_x2 (fF)
     - 3744.2 / 1497.7
     - 4118.7 / 1647.5
     - 3369.8 / 1347.9
   * - e0 (gain at 0 V, dB)
     - 2.180e-4 (73.8)
     - 1.631e-4 (76.9)
     - 3.329e-4 (69.9)
   * - e2 (1/V^2)
     - -1.014e-4
     - -1.581e-4
     - -0.447e-4
   * - e4 (1/V^4)
     - 3.355e-4
     - 3.639e-4
     - 4.052e-4
   * - settling error, A1 / A2
     - 8.83e-5 / 8.73e-5
     - 2.29e-4 / 1.90e-4
     - 2.09e-5 / 1.48e-5
   * - kT/C charge per cycle, integrator 1 / 2 (fC rms)
     - 0.295 / 0.158
     - 0.272 / 0.146
     - 0.305 / 0.163
   * - op-amp input noise, A1 / A2 (uV rms)
     - 104.1 / 122.1
     - 83.2 / 96.9
     - 124.4 / 147.4

The self-check (``make model-check``, part of ``make test``) runs the model
with the design script's exact capacitors, once with ideal op-amps and once
with a gain of 100 and a settling error of 0.2%, and holds its corner to
the one the design script computes within 0.1%. Patched copies with C_F1 and
C_d swapped, the gain error doubled or one sign flipped fail it (the tests
in ``tests/test_model.py``).

To run the model on a parameter set, build it with ``make model`` and call

.. code-block:: text

   vvp -n build/model/atalf_filter_tb.vvp +params=FILE +impulse
   vvp -n build/model/atalf_filter_tb.vvp +params=FILE +input=IN +output=OUT

The first prints the corner, the gain at 50 kHz and the DC gain from a
512-sample impulse response with the noise off. The second reads one input
level a line and writes one output sample a line with the noise on. A
corner's parameter set is ``params.txt`` in the run folder of
``signoff sim signoff/atalf.toml model_corner --corner C``.

Long records. ``make linearity`` drives the model with a coherent tone of 51
periods in 4096 samples (99.6 kHz) at output amplitudes from 0.1 to 0.8 Vpp,
and ``make noise-spectrum`` averages 16 seeded zero-input records of 16384
samples a corner. The THD table below comes from ``make linearity`` at
commit e91b1ca, with parameters from model_corner runs at the same commit,
and from the tone decks of that run repeated by ngspice outside CI at
tighter tolerances. The noise table comes from ``make noise-spectrum`` at
commit e49c91e.

.. list-table:: THD at 0.5 Vpp differential output (dB)
   :header-rows: 1

   * - Corner
     - Model, noise off
     - Model, noise on
     - Transistors, 80 samples at 0.53 Vpp, reltol 1e-3
     - reltol 1e-4
     - reltol 1e-5
   * - tt
     - -110.5
     - -75.4
     - -86.2
     - -103.7
     - -105.6
   * - slow_cold
     - -105.8
     - -77.4
     - -85.6
     - -99.9
     - -105.9
   * - fast_hot
     - -124.9
     - -73.9
     - -101.5
     - -103.2
     - -105.4

With its noise on, the model's THD equals the noise floor in the harmonics'
bins at every amplitude and corner, so the noise-off column is its
distortion, which comes from the op-amps' gain against output level alone.
The transistors' figures at reltol 1e-3, the tolerance of the tone bench,
are set by a false second harmonic at tt and slow_cold. At reltol 1e-5 the
third harmonic sets them, and the model lies within 0.1 dB of the
transistors at slow_cold and 5 dB under them at tt. At fast_hot a third
harmonic of about -106 dBc that does not move with the tolerance lies
20 dB over the model's, and its cause is not known (design note 48).

.. list-table:: Output noise from 1 to 500 kHz (uV rms)
   :header-rows: 1

   * - Corner
     - Model, 16 records
     - Noise bench at the parameters' temperature, without 1/f
     - Noise bench at the same temperature, whole
     - Noise bench at 85 C, whole (the noise row)
   * - tt (27 C)
     - 232.6
     - 233.5
     - 255.7
     - 278.3
   * - slow_cold (-40 C)
     - 198.8
     - 198.3
     - 217.9
     - 267.9
   * - fast_hot (85 C)
     - 267.4
     - 268.2
     - 291.7
     - 291.7

The model holds white sources only, and its noise agrees with the bench's
estimate without the op-amps' 1/f part within 0.4% at every corner, when
both are at the same temperature. The bench's 1/f part adds 90 to 115 uV
in quadrature at those temperatures.

8. Open items
-------------

The items below are open in ``signoff/pending``, which CI prints. Each row
there gives its best figure and its reason.

.. list-table:: Open items
   :header-rows: 1

   * - Item
     - State
   * - output noise
     - The estimate is 295.0, 279.1 and 313.9 uV rms against 250. The written budget (design note 36) finds the row out of reach at 1 mW with the present network and CMFB: 1.20 mW with the tracked nulling zero, 0.94 mW only with A1's level raised and a 48 uW CMFB amplifier. Raising A1's level 1.5 times gave 236.4, 224.1 and 251.2 uV at 0.984 mW but slowed A1's settling to 44.95 ns at slow_cold, and a CMFB amplifier at 55.6 uW slowed the CM loop, so neither is taken (design notes 44 and 47).
   * - output CM with a tone
     - A2's output CM lies 52.97 mV from VDD/2 at ss, 1.08 V and 85 C with a 0.5 Vpp tone (worst of 10 seeds) against 50 mV. Three attempts are recorded in design note 50.
   * - turn-on
     - The output CM comes within 50 mV of VDD/2 27.5 ns after the edge at slow_cold against 8 ns. Four attempts are recorded in design notes 37 and 45.
   * - C_c's charge
     - C_c's voltage moves by up to 144 mV a side to 10 ns after the edge against 10 mV, read while the drawn op-amp is still turning on (design notes 37 and 45).
   * - input pair at turn-on
     - The pair comes within 50 mV of its final VSG 3.7 ns after the op-amp's start at slow_cold against 3 ns, mostly because the tail fills at the tail current for about 2.3 ns. Three attempts are recorded in design note 46.
   * - DM loop crossover
     - A1 crosses at 36.0 MHz at slow_cold against 45 MHz, with 77.5 degrees. Only more first-stage current raises it at the same noise (design notes 36 and 38).
   * - corner crossings
     - A1's pair keeps 37.0 mV of headroom at ff, 1.08 V and 85 C against 50 mV, and the CM ratio reaches 0.71 at slow_cold_bcs against 0.5, through an overshoot a few cycles after the kick (signoff sim of the crossing on commit 6ce5f81, extracted op-amp; design notes 43 and 47). fast_hot_wcs gave 1.04 in ``make crossings`` on commit b07c87a and 0.35 when run again on commit 6ce5f81.
   * - benches on the schematic
     - cm, cmratio, settle, loop and opamp_op probe the drawn cell's inner nets by their extracted names, so they cannot run with ``--schematic``.
   * - model linearity
     - At reltol 1e-5 the transistors' THD at 0.5 Vpp is about -106 dB at every corner. The model meets it at slow_cold and lies 5 and 20 dB under it at tt and fast_hot, where a third harmonic of unknown cause remains (design note 48).
