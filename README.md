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
 vinp,vinn --+--> [sampler] --------- topp,topn ------> [core] ----------------> outp,outn --> next stage
             |   4 x 300 fF a side,                    folded cascode with a          (0.6 pF a side)
             |   bottom plate, DAC switches            cross-coupled pair, trim R,
             |      ^ dp[2:0], dn[2:0]                 SC CMFB       ^ vbn vbp vbnc vbpc
             |      |                                                |
             +--> [ladder] --> 6 x [comparator] --> logic (SV) --+  bias <-- ibias
                                    ^ strobe       ^ latch     +--> code[2:0]
 clk --> clkgen (phi1, phi1e, phi2, phi2d, strobe, latch) -------+

 [block]: drawn, and simulated from its extracted netlist in every bench that holds it
```

Every block is a hand-written SPICE subcircuit under `ip/`, and `ip/mdac.spice` wires them. The decision logic
is SystemVerilog (`rtl/`), run in ngspice through d_cosim and Verilator, with the kit's buffer cells between it
and the DAC switches. `doc/design_notes.rst` explains the design choices and the failures met on the way, and
`doc/design_review.rst` keeps the reviews of the plan and of the built stage.

Four of the analog blocks are drawn, each by a short klayout.db script on the shared primitives of
`layout/primitives.py`, and each is signed off on its own (DRC, LVS and one row on that block alone). Every bench
that holds a drawn block simulates its extracted netlist (capacitance only), and the blocks not yet drawn run from
their schematics.

| Block | Netlist | Drawing | Own sign-off | Picture |
|---|---|---|---|---|
| core (amplifier, trim string, CMFB, gate shift) | `ip/core.spice` | `layout/core.py` | `signoff/core.toml` (open-loop gain) | `doc/core_layout.png` |
| sampler (eight 300 fF units, switches, break-before-make drivers) | `ip/sampler.spice` | `layout/sampler.py` | `signoff/sampler.toml` (break-before-make) | `doc/sampler_layout.png` |
| comparator, six in the stage | `ip/comparator.spice` | `layout/comparator.py` | `signoff/comparator.toml` (decisions at 5 mV) | `doc/comparator_layout.png` |
| ladder (sixteen res_high_po segments, tap capacitors) | `ip/ladder.spice` | `layout/ladder.py` | `signoff/ladder.toml` (current) | `doc/ladder_layout.png` |
| bias | `ip/bias.spice` | not drawn | none | |
| clock generator | `ip/clkgen.spice` | not drawn | none | |
| decision logic | `rtl/mdac_logic.sv` | placed and routed by the stock flow (`flow/`) | bench `flow` of `signoff/mdac.toml` | |

The sampler abuts the core's left edge. Its summing-node and output routes still cross part of the core to reach
its pins, so they lie in neither extraction, and `ip/routes.spice` puts an estimate of each into every bench that
joins the two. The decision, select and code lines between cells carry estimated loads in `ip/mdac.spice`.

## Results

The figures below come from the clean-clone CI run (`.ci/run`, whose `make test` runs `signoff run` on each
drawn block's configuration and then on `signoff/mdac.toml`) at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V,
0 C, res and cap high) and ff_hot (ff, 1.89 V, 85 C, res and cap low), with the supply and temperature points that
each row asks for. The core, the sampler, the six comparators and the ladder are drawn, and every bench that holds
one of them simulates its extracted netlist (capacitance only). The bias and the clock generator run from their
schematics, and the routes between cells carry estimated loads. The netlist column names the drawn blocks that
each row's bench holds. The model's rows run at tt only, as the specification compares the model with the
transistors at the typical corner, and the logic's rows run once, as no SPICE corner bears on RTL. The flow times
its own slow and fast Liberty corners. Every row is met but the 90 dB stretch gain. `signoff/pending` holds two figures outside the rows: the CPU time of
CI and the drawn comparators' decision timing.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| Open-loop gain after trim | at least 80 dB | 83.75 dB | ss_cold, 85 C, 1.71 V | extracted core | met |
| Open-loop gain, stretch | at least 90 dB | 83.75 dB | ss_cold, 85 C, 1.71 V | extracted core | missed (stretch) |
| Phase margin at beta = 1/5 | at least 55 deg | 65.1 deg | ff_hot, 0 C | extracted core | met |
| Common-mode loop phase margin | at least 45 deg | 79.2 deg | ff_hot, 85 C | extracted core | met |
| Settling of a 0.8 V residue to 0.4 mV | at most 90 ns | 53.6 ns | ss_cold, 85 C | whole stage, four blocks extracted | met |
| Residue gain error, mean +- 3 sigma, 20 samples | +-0.1% | +0.085% | ss_cold | extracted sampler and core | met (tt +0.085%, ff_hot +0.085%) |
| Input-referred noise (estimate from .noise and kT/C) | at most 130 uV | 122.0 uV | ff_hot, 85 C | extracted sampler and core | met |
| Differential PSRR at 1 MHz, 20 samples | at least 45 dB | 85.9 dB | ff_hot, sample 9 | extracted sampler and core | met |
| Total power | at most 4 mW | 1.93 mW | tt | whole stage, four blocks extracted | met |
| Stage error over a 16-point ramp, tt | at most 0.5 LSB | 0.187 LSB | tt | whole stage, four blocks extracted | met |
| Stage error over a 16-point ramp, every corner | at most 0.5 LSB | 0.188 LSB | ss_cold | whole stage, four blocks extracted | met |
| Settled residue, model against transistors | at most 1.0 mV | 0.158 mV | tt | model against block runs, four blocks extracted | met |
| SNDR of the model with ideal back-end stages | at least 68 dB (stretch) | 70.35 dB | tt | model | met (stretch) |
| Failures of the logic's self-checking bench | 0 | 0 | no corners | RTL around an ideal stage model | met |
| Unknown outputs after reset, Icarus | 0 | 0 | no corners | RTL | met |
| Setup slack of the routed logic, 5% derate | at least 0 ns | +0.196 ns | slow Liberty corner | routed logic | met |
| Hold slack of the routed logic, 5% derate | at least 0 ns | +0.436 ns | fast Liberty corner | routed logic | met |
| Routing and DRC violations of the routed logic | 0 | 0 | no corners | routed logic | met |

The project's own rows in the same run:

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| Gain over -0.8 to +0.8 V of output, cmc held by the bench's servo (common-mode loop open) | at least 74 dB | 75.53 dB | ss_cold, 85 C, 1.71 V | extracted core | met with cmc held, missed with the CMFB live at 1.71 V |
| Gain error hot at low supply, no mismatch | +-0.1% | -0.045% | ss_cold, 85 C, 1.71 V | extracted sampler and core | met |
| Gate shift from its reference | +-16 mV | -12.5 mV | ff_hot | extracted sampler and core | met |
| Start-up cycles after a 1 us supply ramp, no preset | at most 10 | 7 | every corner | extracted sampler and core | met |
| Trim table against the trim rule | no difference | none | every corner | extracted core | met |
| Strobe after the sampling instant | at least 0.5 ns | 0.92 ns | ff_hot | clock generator (schematic) | met |
| Phase non-overlap, phi1 to phi2 and phi2 to phi1 | at least 0.2 ns | 3.08 and 0.49 ns | ff_hot | clock generator (schematic) | met |
| Comparator decisions at 5 mV | all right | all right | every corner | extracted comparators and ladder | met |
| Comparator offset, 20 samples | +-40 mV | -25.9 mV | ff_hot, sample 12 | extracted comparators and ladder | met |
| Ladder current | at most 20 uA | 13.0 uA | ff_hot | extracted ladder | met |
| DAC break-before-make | no overlap | none | every corner | extracted sampler, schematic clock generator | met |
| DNL of the model with the sampler's unit weights | +-0.5 LSB | 0.137 LSB | tt | model on a run of the extracted sampler | met |

Each drawn block is also signed off on its own, with the sign-off's DRC (KLayout and Magic) and LVS clean. The
core's configuration holds its open-loop gain after trim (83.75 dB at ss_cold, 85 C, 1.71 V), the sampler's its
break-before-make on a deck of the sampler alone, the comparator's its decisions at 5 mV (with the drawn ladder),
and the ladder's its current. Every planted fault is caught: shorted nets in the core (LVS), uncrossed followers
(the core's gain row, 71.4 dB), an input pair's drains left unmirrored in the comparator's drawing (its decisions
fail), a DAC unit drawn 1.1 times its size (DNL 1.02 LSB), a broken bubble removal (76 failures of the logic
bench), and the CMFB's refresh capacitors back at 50 fF (start-up in 11 to 12 cycles).

The clean-clone CI run with an empty HOME on 8 cores took 24 min 15 s of wall time and 111.0 CPU-minutes (user plus
sys), against the limits of 30 minutes and 120 CPU-minutes that let a 2-core machine finish inside CI's 120
minutes. Of two more runs of the same decks, one took 24 min 2 s and 111.5 CPU-minutes and the other 25 min
35 s and 123.0 CPU-minutes, above the CPU limit, because every bench ran slower on the host, so the CPU budget stands on `signoff/pending` with the drawn comparators'
decision timing. The design notes, section on CI time, give each bench's share.

## Building and testing

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy and
pytest, and the SKY130 PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off command installed on the
design machines, which judges every row of the specification from the project's benches. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | the main command: installs the Python packages that the measurement code and the tests need (NumPy and pytest, from `requirements.txt`, once a checkout), builds the logic's d_cosim library and the GDS of every drawn block, and runs the whole stage at tt, printing each conversion's input, code, residue and reference |
| `make test` | the test command: the same set-up, then pytest on the measurement code and the logic, then `signoff run` on the configuration of each drawn block and on `signoff/mdac.toml` |
| `make trim` | reruns the trim rule at the three process corners and rewrites `benches/trim_codes.spice` |
| `make flow` | takes the decision logic through the stock OpenROAD flow on sky130hd into `build/flow` and prints its worst setup and hold slack over the slow and fast corners and its routing and antenna violations, as the sign-off bench `flow` does |
| `make once` | runs kept in the design notes and not in CI (DAC select timing) |
| `make crossings` | single runs at the crossings of process, supply, temperature and passives, kept in the design notes and not in CI |
| `make plots` | draws the datasheet's plots into `doc/` from the tt runs of `signoff sim signoff/mdac.toml BENCH --corner tt` for ota_ac, settling, noise and stage, which must be made first. It needs matplotlib (`python3 -m pip install -r doc/requirements.txt`), which CI does not install. |

CI runs `.ci/run`, which checks for the tools above and then runs `make` and `make test`, in that order, so a
prerequisite that the main command misses fails CI.

## Files

| Path | Contents |
|---|---|
| `ip/` | the blocks: core (`ota`, `trim`, `cmfb`, `gateshift`), bias, sampler, comparator, ladder, clkgen, the top `mdac.spice`, and `routes.spice`, the estimated routes between the drawn sampler and core |
| `rtl/` | decision logic and its d_cosim wrapper |
| `flow/` | the logic's flow: its stock-flow configuration, SDC, run script and final timing |
| `benches/` | ngspice decks, one per bench of `signoff/mdac.toml`, the block decks, and the generated trim table |
| `model/` | the stage's real-number SystemVerilog model |
| `mdac/` | measurement code (residue rebuild, settling time, gain error, noise sum, comparator offset, SNDR and DNL), the trim rule, and the command benches `model`, `linearity` and `logic` |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `layout/` | the drawing scripts (klayout.db) of the core, the sampler, the comparator and the ladder on a shared module of primitives, and the pictures' renderer; `doc/BLOCK_layout.png` are the pictures |
| `doc/datasheet.rst` | the datasheet, with its plots beside it; `doc/plots.py` draws them (`make plots`) |
| `signoff/` | the locked limits, the sign-off configurations of the stage and of each drawn block, and the pending list |
