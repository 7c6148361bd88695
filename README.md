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

## 2. Results

The table lists the figures of this first cut. Every figure is from the schematic with estimated wire loads, made by `signoff sim signoff/atalf.toml BENCH --corner CORNER` (one bench at one corner a run) on this revision. The mismatch row is from the whole `signoff run` of CI, whose other figures are the same as these. The noise figure is an estimate: the kT/C of each switched capacitor folded into 0 to 4 MHz plus each op-amp's `.noise` in its on-state loop, weighted by the filter response.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| -3 dB frequency (kHz) | 460 to 540 | 498.6 | 498.8 | 484.0 | met |
| gain at 50 kHz (dB) | -0.5 to 0.5 | -0.015 | -0.012 | -0.203 | met |
| attenuation at 2 MHz (dB) | at least 20, tt | 22.50 | 22.50 | 22.58 | met |
| tone gain at 100 kHz (dB) | -0.5 to 0.5 | -0.020 | -0.017 | -0.224 | met |
| THD, 100 kHz, 0.5 Vpp (dB) | at most -50 | -98.2 | -99.2 | -79.2 | met on the schematic |
| power (mW) | at most 1.0, tt | 0.762 | 0.473 | 1.207 | met |
| output noise, 85 C, estimate (uV rms) | at most 250 | 609 | 763 | 539 | missed |
| output CM error (mV) | at most 50 | 34.9 | 20.2 | 22.4 | met |
| output CM error, 10 seeds (mV) | at most 50 | 52.1 | 39.2 | 41.6 | missed at tt |
| settling to 0.1%, A1 / A2 (ns) | at most 40 | 26.4 / 22.3 | 31.0 / 28.1 | 73.2 / 43.2 | missed at fast_hot |
| DM phase margin, A1 / A2 (deg) | at least 45 | 84.5 / 82.7 | 85.9 / 84.7 | 74.2 / 70.1 | met |
| CM phase margin (deg) | at least 45 | 70.1 | 68.0 | 72.0 | met |
| bias start-up, 0.1 and 100 us ramps (uA) | at least 4 | 9.99 | 6.13 | 15.41 | met |
| model corner against transistors (%) | at most 3 | no model yet | | | pending |

The table below gives the project's own rows, from the same runs.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| CM error ratio a cycle after a cmc kick | at most 0.5 | 0.188 | 0.177 | 0.263 |
| CM error 40 cycles after a 0 V start (mV) | at most 50 | 25.9 | 28.5 | 15.6 |
| start-up reading over the one 50 us later | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| input move at the sampling switch (% of step) | at most 0.1 | 1.2e-6 | 4.8e-8 | 5.6e-5 |
| smallest op-amp switch overdrive (mV) | at least 300 | 539 | 434 | 624 |
| clock non-overlap (ns) | at least 2 | 3.49 | 3.41 | 3.57 |
| delay of the delayed phases (ns) | at least 0.5 | 1.06 | 1.27 | 0.96 |

The measured sampled response at tt lies on the ideal capacitor network's (doc/plots/response.png, from the tt response run above and `python3 doc/plots/plot_response.py RUN_FOLDER`).

Rows that are not met stand in `signoff/pending` with their reasons. The layout of the op-amp, the real-number model and the crossing sweep are not built yet, so the THD and settling rows are judged on the schematic and not on an extracted op-amp.

## 3. Use

`make` runs the filter at the typical corner and prints its response (-3 dB frequency, gain at 50 kHz, attenuation at 2 MHz). `make test` checks the typed capacitor section, runs the measurement tests (`pytest`), and runs `signoff run signoff/atalf.toml`. `make bench BENCH=tone CORNER=slow_cold` runs one bench at one corner.

The project needs the sign-off command `signoff`, ngspice and the IHP SG13G2 kit under `$PDK_ROOT`, as installed on the team's machines, and Python 3 with numpy and pytest (`.ci/run` installs these two). The last line that `signoff run` prints is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and CI passes on it. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI.

The whole-filter benches are the slow ones. One run of `response` (150 clock periods) took about 8.7 minutes of wall time on one core, `tone` (126 periods) about 7 minutes, `cm` (60 periods) about 3.4 minutes, `cmratio` 3.3 minutes, `settle` 50 seconds, and `opamp_op`, `loop`, `noise`, `startup` and `clkorder` seconds each (schematic runs at tt while other runs shared the eight cores). A whole `signoff run` holds about 190 CPU-minutes, most of it the 30 mismatch samples of `cm`, and signoff spreads it over the cores. The whole `.ci/run` took 1686 s (28 minutes) on eight cores, in a fresh clone with an empty HOME, and ended SIGNOFF OPEN.

## 4. Files

| folder | contents |
|---|---|
| circuits/ | the blocks, and the capacitor design script |
| benches/ | ngspice testbenches, one per figure group |
| measure/ | Python measurements that the benches call (sampling, spectrum, response, common mode, noise estimate) |
| tests/ | measurement tests (`cases/` holds their input files, `faults/` the planted faults) |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design review, design notes and plots |
