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

The table lists the figures of this first cut. Every figure is from the schematic with estimated wire loads, made by `signoff sim signoff/atalf.toml BENCH --corner CORNER` (one bench at one corner a run) on this revision. The noise figure is an estimate: the kT/C of each switched capacitor folded into 0 to 4 MHz plus each op-amp's `.noise` in its on-state loop, weighted by the filter response.

RESULTS

Rows that are not met stand in `signoff/pending` with their reasons. The layout of the op-amp, the real-number model and the crossing sweep are not built yet, so the THD and settling rows are judged on the schematic and not on an extracted op-amp.

## 3. Use

`make` runs the filter at the typical corner and prints its response (-3 dB frequency, gain at 50 kHz, attenuation at 2 MHz). `make test` checks the typed capacitor section, runs the measurement tests (`pytest`), and runs `signoff run signoff/atalf.toml`. `make bench BENCH=tone CORNER=slow_cold` runs one bench at one corner.

The project needs the sign-off command `signoff`, ngspice and the IHP SG13G2 kit under `$PDK_ROOT`, as installed on the team's machines, and Python 3 with numpy and pytest (`.ci/run` installs these two). The last line that `signoff run` prints is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and CI passes on it. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI.

TIMES

## 4. Files

| folder | contents |
|---|---|
| circuits/ | the blocks, and the capacitor design script |
| benches/ | ngspice testbenches, one per figure group |
| measure/ | Python measurements that the benches call (sampling, spectrum, response, common mode, noise estimate) |
| tests/ | measurement tests (`cases/` holds their input files, `faults/` the planted faults) |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design review, design notes and plots |
