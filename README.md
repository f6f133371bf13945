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

RESULTS_TABLE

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
