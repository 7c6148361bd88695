# ATALF

ATALF is a fully differential second-order switched-capacitor low-pass channel filter for a receiver baseband on IHP SG13G2. Its corner is 500 kHz at an 8 MHz two-phase clock, and it runs from the bare 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) with no clock boosting. It is built as switched-opamp integrators: each op-amp is turned off through its bias instead of a series output switch, its inputs sit at ground, and every switch is a single NMOS near ground or PMOS near VDD with full gate drive. Half-size capacitors switched between the rails (C_DC) cancel the common-mode charge of the sampling capacitors, as in Analog Circuit Design (1999), "1V switched-capacitor filters", eq. 2 to 4. Signals between stages are return-to-zero: valid while the driving op-amp is on and at VDD while it is off.

## 1. Block diagram

```
                 phase 2 valid                                          phase 2 valid
 vinp, vinn ──C_IN──┬──> x1 ──[A1, on in phase 1]── o1 ──C_12──> x2 ──[A2, on in phase 2]── o2 ──> voutp, voutn
             C_DC ──┤      C_F1, C_d (lossy)                C_DC ──┤      C_F2              │
                    └───────────────────── C_FB, C_DC <─────────────────────────────────────┘

 atalf_clk: phi1, phi2 -> p, pb, pd, pdb of each phase     atalf_bias: constant gm, start-up -> vbp, vbn, vbc
 atalf_vcm: rppd divider -> vcm for the neighbours         atalf_amp: op-amp with its switched-capacitor CMFB
```

The blocks are hand-written SPICE subcircuits in `circuits/`, one block a file.

| block | file | ports |
|---|---|---|
| switched op-amp | atalf_opamp.spice | inp inn outp outn cmc on onb vbp vbn vbc vdd vss |
| switched-capacitor CMFB | atalf_cmfb.spice | outp outn cmc on onb vbp vdd vss |
| op-amp with CMFB (parent) | atalf_amp.spice | inp inn outp outn on onb vbp vbn vbc vdd vss |
| constant-gm bias | atalf_bias.spice | en vbp vbn vbc vdd vss |
| mid-supply divider | atalf_vcm.spice | en vcm vdd vss |
| clock buffers | atalf_clk.spice | phi1 phi2 en p1 p1b p1d p1db p2 p2b p2d p2db vdd vss |
| capacitor and switch network | atalf_scnet.spice | vinp vinn x1p x1n o1p o1n x2p x2n o2p o2n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss |
| filter top (parent) | atalf_filter.spice | vinp vinn voutp voutn vcm phi1 phi2 en vdd vss |

The capacitor section of `atalf_scnet.spice` is typed by `circuits/atalf_scnet_design.py`, which solves the network for a 500 kHz corner with 251.7 fF cap_cmim units (`make caps` writes it, `make check-caps` confirms the committed file). The rest of every netlist is hand-written.

## 2. Pins

The filter top `atalf_filter` has the pins below.

| pin | direction | function |
|---|---|---|
| vinp, vinn | input | differential return-to-zero input, valid in phase 2 and at VDD in phase 1, from the preceding stage through its own source impedance |
| voutp, voutn | output | differential return-to-zero output of A2, valid in phase 2 and at VDD in phase 1 |
| vcm | output | VDD/2 from the rppd divider, for the preceding stage and the sampling ADC |
| phi1, phi2 | input | two-phase non-overlapping clock, 8 MHz, rail to rail |
| en | input | high enables bias, divider and clock buffers |
| vdd, vss | supply | 1.2 V core supply and ground |

## 3. Operating conditions

The figures in section 5 hold under the conditions below, which every bench applies.

| quantity | condition |
|---|---|
| supply | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -40 to 85 C |
| clock | 8 MHz, each phase 58.5 ns high at half supply (59.5 ns between the feet of its 1 ns edges), 4 ns apart at half supply (3 ns between the feet), through 100 ohm |
| input | valid from the start of phase 2 until 2 ns after phi2 falls, then a 2 ns edge to VDD through 500 ohm |
| input common mode | vcm |
| load on each output | 1 pF (the next stage's C_IN) and the vcm neighbours |
| corners | tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives), fast_hot (ff, 1.32 V, 85 C, bcs passives) |

Phases 59.5 ns high and 3 ns apart at half supply fail the power row at tt and move the output common mode past its limit with mismatch.

## 4. Status of the blocks

The table gives the state of each block in this revision. A drawn block is checked by `signoff run` of both configurations (the kit's KLayout deck with its latch-up rules, Magic and netgen LVS, capacitance extraction), and its extracted netlist takes its place in every bench.

| block | schematic | drawn | DRC | LVS | extracted netlist simulated |
|---|---|---|---|---|---|
| atalf_amp (op-amp with CMFB) | yes | yes, 163.2 x 391.1 um | 0 errors | match, 108 devices | in every bench of both configurations, in both positions |
| atalf_scnet | yes | no | | | |
| atalf_bias | yes | no | | | |
| atalf_clk | yes | no | | | |
| atalf_vcm | yes | no | | | |

The op-amp is a PMOS-input folded cascode with an NMOS common-source second stage, Miller compensated from each output to the first-stage output through an rppd nulling resistor. While it is off, every current path is cut at a rail (tail and loads by PMOS at VDD, fold sinks and second stage by NMOS at ground), so no switch sits at a mid-rail node. The cascode gate comes from a sink and cascode replica inside the cell. At turn-on an early switch on `onb` fills the tail before the sinks switch on, the switch drive follows the phase by about 1.3 ns, and a 50 fF kick lifts the sink gate against the pull of the sinks' own sources. The nulling resistor (3.3 kOhm) is of the bias resistor's rppd, so it tracks 1/gm2 of the constant-gm reference. The CMFB is a switched-capacitor integrator whose output `cmc` drives half of the first-stage loads. The layout (doc/plots/layout.png, written by `make layout-plot`) places the input pair as a common-centroid quad with dummies, interdigitates sinks, loads and replica, and draws the compensation and CMFB capacitors as unit arrays with a ring of dummies tied to vss.

## 5. Results

The first table lists the specification's rows. Every figure is from CI's `signoff run signoff/atalf.toml` of commit c6499f5 (`.ci/run` in a fresh clone), but the output CM row with a 0.5 Vpp tone, which is from CI's run of commit 8715a95 on the same circuit; both runs have the extracted atalf_amp in both op-amp positions and the other blocks from their schematics. The output CM rows with seeds take 10 mismatch samples at each corner. The noise figure is an estimate: the kT/C of each switched capacitor folded into 0 to 4 MHz plus each op-amp's `.noise` in its on-state loop, weighted by the filter response. Its 1/f part is 115.4, 116.5 and 114.4 uV of the op-amps' 259.8, 245.2 and 277.2 uV, with kT/C at 139.7, 133.2 and 147.3 uV.

| row | bench | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| -3 dB frequency (kHz) | response | 460 to 540 | 499.3 | 498.2 | 499.2 | met |
| gain at 50 kHz (dB) | response | -0.5 to 0.5 | -0.021 | 0.016 | -0.048 | met |
| attenuation at 2 MHz (dB) | response | at least 20, tt | 22.53 |  |  | met |
| tone gain at 100 kHz (dB) | tone | -0.5 to 0.5 | -0.008 | -0.008 | -0.017 | met |
| THD, 100 kHz, 0.53 Vpp output (dB) | tone | at most -50 | -86.2 | -85.6 | -101.5 | met |
| power (mW) | tone | at most 1.0, tt | 0.992 |  |  | met |
| output noise, 85 C, estimate (uV rms) | noise | at most 250 | 295.0 | 279.1 | 313.9 | missed |
| output CM error, A1 / A2 (mV) | cm | at most 50 | 15.4 / 35.0 | 8.3 / 31.5 | 21.5 / 33.9 | met |
| output CM error, 10 seeds, no signal, worst (mV) | cm | at most 50 | 42.8 | 39.5 | 41.9 | met without a signal; missed with a 0.5 Vpp tone (next row) |
| output CM error, 0.5 Vpp tone, 10 seeds, 1.08 V and 85 C, worst (mV) | cmtone | at most 50 | 52.81 | 52.97 (ss) |  | missed |
| settling to 0.1%, A1 / A2 (ns) | settle | at most 40 | 31.2 / 31.6 | 37.9 / 38.0 | 24.5 / 25.5 | met |
| DM phase margin, A1 / A2 (deg) | loop | at least 45 | 80.5 / 76.8 | 77.5 / 74.8 | 81.9 / 77.4 | met |
| CM phase margin, A1 / A2 (deg) | loop | at least 45 | 74.0 / 73.2 | 72.7 / 71.8 | 72.8 / 72.0 | met |
| bias start-up, 0.1 and 100 us ramps (uA) | startup | at least 4 | 9.63 | 5.87 | 14.91 | met |
| model corner against transistors (%) | model | at most 3 | 0.03 | 0.29 | 0.03 | met |

The project's own rows come from the same run. Turn-on, C_c's change, X and the input pair at the op-amp's start and the DM crossover are the settling budget's own bounds, and the THD figures at reltol 1e-3 are set partly by the simulator's integration error (design note 42).

| row | bench | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| CM error ratio a cycle after a cmc kick | cmratio | at most 0.5 | 0.23 | 0.37 | 0.22 | met |
| CM error after a 0 V start (mV) | cmratio | at most 50 | 35.0 | 31.1 | 34.3 | met |
| CM error at the last sampling instant (mV) | settle | at most 50 | 38.6 | 34.6 | 37.9 | met |
| output CM with the THD tone, A1 / A2 (mV) | tone | at most 50 | 16.9 / 40.8 | 9.3 / 36.3 | 23.4 / 40.9 | met |
| turn-on, A1 / A2 (ns) | settle | at most 8 | 17.6 / 14.7 | 27.5 / 23.4 | 8.5 / 8.8 | missed |
| C_c's change to 10 ns after the edge, A1 / A2 (mV) | settle | at most 10 | 118 / 126 | 136 / 144 | 61 / 77 | missed |
| X common mode at the op-amp's start, A1 / A2 (mV) | settle | at most 350, slow_cold |  | 189 / 256 |  | met |
| op-amp start to the pair within 50 mV of its final VSG, A1 / A2 (ns) | settle | at most 3 | 2.6 / 2.8 | 3.4 / 3.7 | 2.05 / 2.2 | missed at slow_cold |
| DM crossover, A1 / A2 (MHz) | loop | at least 45 | 48.8 / 61.0 | 36.0 / 44.1 | 64.4 / 81.2 | missed at slow_cold |
| DM phase margin, own bound (deg) | loop | at least 65 | 76.8 | 74.8 | 77.4 | met |
| THD tone output swing (Vpp) | tone | at least 0.5 | 0.529 | 0.530 | 0.529 | met |
| least VDS - VDSAT of the signal path (mV) | opamp_op | at least 50 | 70.5 | 63.5 | 57.7 | met |
| op-amp DC gain at the end of a phase (dB) | opamp_op | at least 60 | 73.3 | 76.2 | 69.5 | met |
| smallest op-amp switch overdrive (mV) | opamp_op | at least 300 | 747 | 535 | 961 | met |
| CMFB input offset, sigma of 10 seeds (mV) | cmfb_offset | at most 3.3, tt | 1.90 |  |  | met |
| start-up reading over the one 50 us later | startup | 0.95 to 1.05 | 0.994 | 0.992 | 0.997 | met |
| input move at the sampling switch (% of step) | response | at most 0.1 | 1.1e-06 | 7.0e-08 | 5.3e-05 | met |
| clock non-overlap (ns) | clkorder | at least 2 | 3.69 | 3.63 | 3.77 | met |
| delay of the delayed phases (ns) | clkorder | at least 0.5 | 0.95 | 1.15 | 0.89 | met |
| model's -3 dB frequency (kHz) | model_corner | 460 to 540 | 499.57 | 499.54 | 499.42 | met |
| model's gain at 50 kHz (dB) | model_corner | -0.5 to 0.5 | -0.005 | -0.005 | -0.006 | met |

The output CM row with the THD tone above and the first table's output CM row with a 0.5 Vpp tone come from CI's run of commit 8715a95, whose circuit is that of commit c6499f5. The first reads both op-amps' CM at their sampling instants over the THD tone's 80 samples. The second runs a 0.5 Vpp tone of 32 samples a period with 10 mismatch seeds at tt and at ss (wcs passives, in the slow_cold column), both at 1.08 V and 85 C, and gives the worst seed of A1 and A2; A2's CM lies under VDD/2 there and misses 50 mV (`signoff/pending`, design notes 49 and 50), so the specification's output CM row, which holds with mismatch and no signal at the three corners' own supplies, is missed with the tone.

The device figures of opamp_op come from a schematic replica of the op-amp whose every net is held at the level of the same net in the extracted cell, because the extracted netlist numbers its devices. The role shares of the noise bench come from the schematic op-amp for the same reason; the extracted op-amp adds 2 to 3% to the op-amp noise (opamp_a1_uvrms against opamp_a1_schematic_uvrms, and the same for A2, as the noise bench printed them in the same run; design note 31). The CMFB offset row simulates the CMFB schematic alone.

The drawn op-amp's own row, from CI's `signoff run signoff/atalf_amp.toml` of commit c6499f5, is the worst output CM error over the last ten of 20 sampling instants of both positions: 34.8, 31.3 and 34.1 mV at tt, slow_cold and fast_hot (limit 50 mV). Its planted faults are caught: the C_CM slip (82.0 to 86.6 mV) by that row and the crossed-over pair by LVS. The filter's own planted fault, C_F2's trim unit dropped from the capacitor array, moves the model's corner to 546.7 to 546.8 kHz, and the model_corner row catches it. The supply power splits by branch as the datasheet's table gives (first stages 0.252 mW, second stages 0.346 mW, CMFB amplifiers 0.156 mW at tt).

The measured sampled response at tt lies on the ideal capacitor network's (doc/plots/response.png, from the tt response run of CI's run of commit 8a8a539, whose response figures this run repeats, remade by `python3 doc/plots/plot_response.py RUN_FOLDER` with the run's folder `build/signoff/atalf/spec/response/tt`, which needs matplotlib).

The datasheet (doc/datasheet.rst) gives these figures with their sources, the timing, the typical curves and the real-number model with its long records. `signoff/pending` holds both the rows that are not met, each with its best figure and reason, and the project's own open items.

## 6. Use

`make` runs the filter at the typical corner and prints its response (-3 dB frequency, gain at 50 kHz, attenuation at 2 MHz), and takes about four minutes. `make test` checks the typed capacitor section, runs the measurement tests (`pytest`), draws the op-amp (`make layout`, which writes `build/layout/atalf_amp.gds`) and runs `signoff run` on each configuration in `signoff/`. `make bench BENCH=tone CORNER=slow_cold` runs one bench at one corner. `make model` compiles the real-number model (`model/atalf_filter.sv`) and its testbench with Icarus Verilog, and `make model-check`, which `make test` runs first, holds the model's corner to the design script's within 0.1%, once with ideal op-amps and once with a finite gain and settling error. `make linearity` and `make noise-spectrum` run the model's long records at the three corners outside CI, with parameter sets from the `model_corner` bench, and write `build/long/linearity.md` and `build/long/noise.md`. Each run leaves its figures in `build/signoff/CONFIG.sim.BENCH/spec/` (`table.md`, `values.csv`) and each run's deck and log beside them; `signoff run` leaves `build/signoff/CONFIG/report.json`. `make crossings` runs the block benches at eight corner crossings outside CI and writes `build/crossings/table.md`; `make cm-crossings` runs the cmtone bench without mismatch at the twelve crossings of tt, ss and ff with 1.08 and 1.32 V and -40 and 85 C, outside CI. `make cmfb-offset` runs the CMFB amplifier's offset over 300 seeds at tt outside CI, and `signoff sim sweeps/power.toml power --corner tt` splits the supply power by branch.

The project needs the sign-off command `signoff`, ngspice, Icarus Verilog (iverilog and vvp), KLayout with its Python module, Magic, netgen and the IHP SG13G2 kit under `$PDK_ROOT`, as installed on the team's machines, and Python 3 with numpy and pytest (`.ci/run` installs these two). The plots need matplotlib. The last line that `signoff run` prints is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and CI passes on it. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI.

The whole-filter benches are the slow ones, and both op-amp positions hold the extracted cell. CI's run of commit c6499f5 took 1192 s (19.9 minutes) of wall time on eight cores, in a fresh clone with an empty HOME, and 135.1 CPU-minutes, within the aims of 30 minutes and 150 CPU-minutes. By its CPU time it would need at least 68 minutes on two cores, which was not run. In CI's run of commit 2314335, whose benches this run repeats with two more settle prints, the benches of `signoff/atalf.toml` took, in minutes of each single-threaded run's wall time as the times of the files in its run folders give it: cm 35.2 (33 runs with the 10 seeds at each corner), tone 23.3, model 11.9, loop 11.7, cmratio 10.8, response 10.5, settle 6.2, model_corner 4.6, opamp_op 4.3, clkorder 3.7, startup 3.5, noise 0.7 and cmfb_offset 0.2, and the planted fault's three reruns of model_corner, side by side, 76 s of wall time (design notes 28, 32 and 41). The run of commit c6499f5 ended SIGNOFF OPEN for `signoff/atalf.toml` (29 of 34 rows met, the other five in `signoff/pending`) and SIGNOFF PASS for `signoff/atalf_amp.toml` (both planted faults caught).

CI's run of commit 8715a95, which adds the cmtone bench's 22 runs, took 2396 s (39.9 minutes) of wall time on eight cores in a fresh clone with an empty HOME and 264 CPU-minutes, past both aims of 30 minutes and 150 CPU-minutes. By its CPU time it would need at least 132 minutes on two cores, past the 120 minutes within which a CI run lands there; that was not run, and CI's time is not reduced yet. It ended SIGNOFF OPEN for `signoff/atalf.toml` (30 of 36 rows met, the others in `signoff/pending`) and SIGNOFF PASS for `signoff/atalf_amp.toml`.
