# First stage of a 12-bit, 5 MS/s pipeline ADC (SKY130, 1.8 V)

This IP is the first stage of a 12-bit, 5 MS/s pipeline ADC for an image-sensor column bank, in SKY130 at 1.8 V.
It is a 2.5-bit flip-around MDAC with an inter-stage gain of 4 and a full scale of 1.6 Vpp differential. Its
amplifier is a positive-feedback folded cascode: a cross-coupled pair of followers at the outputs feeds current
back into the folding nodes through a trimmed triode string, which cancels most of the output conductance and
raises the differential gain to A0 R/(R - Ro). The string's resistance is set once at test for each process
corner by five trim pins.

```
                  vrefp vrefn vcm                                   trim[4:0]
                     |    |    |                                        |
 vinp,vinn --+--> sampler ----------- topp,topn ------> core ------------------> outp,outn --> next stage
             |   4 x 300 fF a side,                    folded cascode with a          (0.6 pF a side)
             |   bottom plate, DAC switches            cross-coupled pair, trim R,
             |      ^ dp[2:0], dn[2:0]                 SC CMFB       ^ vbn vbp vbnc vbpc
             |      |                                                |
             +--> ladder --> 6 x comparator --> logic (SV) --+      bias <-- ibias
                                  ^ strobe       ^ latch     +--> code[2:0]
 clk --> clkgen (phi1, phi1e, phi2, phi2d, strobe, latch) -----+
```

Every block is a hand-written SPICE subcircuit under `ip/`, and `ip/mdac.spice` wires them. The decision logic
is SystemVerilog (`rtl/`), run in ngspice through d_cosim and Verilator, with the kit's buffer cells between it
and the DAC switches. `doc/design_notes.rst` explains the design choices and the failures met on the way, and
`doc/design_review.rst` keeps the review of the plan.

## Results

All figures below come from `signoff run signoff/mdac.toml` on the schematics, at the corners tt (1.8 V,
27 C), ss_cold (ss, 1.71 V, 0 C, res and cap high) and ff_hot (ff, 1.89 V, 85 C, res and cap low), with the
supply and temperature points that each row asks for. No layout is drawn yet, so nothing here is extracted.
Rows that are not met are listed in `signoff/pending` with their reasons.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Open-loop gain after trim | at least 80 dB | 84.2 dB | ss_cold, 85 C, 1.71 V | met |
| Open-loop gain, stretch | at least 90 dB | 84.2 dB | ss_cold, 85 C, 1.71 V | missed (stretch) |
| Phase margin at beta = 1/5 | at least 55 deg | 69.3 deg | ss_cold, 0 C | met |
| Common-mode loop phase margin | at least 45 deg | 84.2 deg | ff_hot, 85 C | met |
| Settling of a 0.8 V residue to 0.4 mV | at most 90 ns | 56.7 ns | ss_cold, 85 C | met |
| Residue gain error, mean +- 3 sigma, 20 samples | +-0.1% | -0.112% | ss_cold | missed |
| Input-referred noise (estimate from .noise and kT/C) | at most 130 uV | 164.7 uV | ss_cold, 85 C | missed |
| Differential PSRR at 1 MHz, 20 samples | at least 45 dB | 81.7 dB | ss_cold | met |
| Total power | at most 4 mW | 1.02 mW | tt | met |
| Stage error over a 16-point ramp, tt | at most 0.5 LSB | 0.30 LSB | tt | met |
| Stage error over a 16-point ramp, every corner | at most 0.5 LSB | 0.59 LSB | ff_hot | missed |
| Worst gain over -0.8 to +0.8 V of output (project row) | at least 74 dB | 68.4 dB | ss_cold, 85 C, 1.71 V | missed |
| Model agreement, SNDR, logic bench and reset, flow slack and violations | | | | not built yet |

The project's block rows (strobe at least 0.5 ns after the sampling instant, phase non-overlap, comparator
decisions at 5 mV, ladder current, DAC break-before-make, trim table) are all met at the three corners.

## Building and testing

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy and
pytest, and the SKY130 PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off command installed on the
design machines, which judges every row of the specification from the project's benches. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the logic's d_cosim library and runs the whole stage at tt, printing each conversion's input, code, residue and reference |
| `make test` | the test command: pytest on the measurement code and the logic, then `signoff run signoff/mdac.toml` |
| `make trim` | reruns the trim rule at the three process corners and rewrites `benches/trim_codes.spice` |
| `make once` | runs kept in the design notes and not in CI (DAC select timing) |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `ip/` | the blocks: core (`ota`, `trim`, `cmfb`), bias, sampler, comparator, ladder, clkgen, and the top `mdac.spice` |
| `rtl/` | decision logic and its d_cosim wrapper |
| `benches/` | ngspice decks, one per bench of `signoff/mdac.toml`, the block decks, and the generated trim table |
| `mdac/` | measurement code (residue rebuild, settling time, noise sum) and the trim rule |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
