Datasheet
=========

This block is the first stage of a 12-bit, 5 MS/s pipeline ADC for an image-sensor column bank, on SKY130 at
1.8 V. It is a 2.5-bit flip-around MDAC with an inter-stage gain of 4 and a full scale of 1.6 Vpp differential.
Every 200 ns clock cycle it samples the differential input, resolves it to one of seven codes, and hands the
next stage a residue of 4 vin - D Vref, where D = code - 3 and Vref = vrefp - vrefn = 0.8 V.

While the clock is high (phi1) the input is sampled on four 300 fF MIM units a side, bottom-plate, and the
outputs are held at vcm. The falling clock edge opens the sampling switches, and about a nanosecond later six
StrongARM comparators compare the held input with the thresholds of a resistor ladder (+-0.1, +-0.3 and
+-0.5 V). The decision logic registers their outputs, removes bubbles and drives the DAC selects. While the
clock is low (phi2) one unit a side flips around the amplifier and each of the other three is switched to vrefp,
vcm or vrefn, so the amplifier settles to the residue, which stays valid until phi2 starts to fall. Because the
code is redundant, a threshold may be off by up to Vref/8 (100 mV at the input) and the residue still stays
within +-0.8 V.

The amplifier is a folded cascode with positive feedback. A cross-coupled pair of source followers at the
outputs feeds current back into the folding nodes through a string of triode devices between their sources.
This cancels most of the output conductance and raises the differential gain to A0 R/(R - Ro), where A0 is the
plain folded cascode's gain and Ro its output resistance. The string's resistance R is set by five trim pins,
once per process corner (see Trim). The string's gate follows the outputs' common mode through a
switched-capacitor level shift, so R holds over the output swing, and a switched-capacitor CMFB sets the output
common mode to vcm.

The decision logic is SystemVerilog. In simulation it runs in ngspice through d_cosim and Verilator, and its
outputs drive the DAC switches and the code pins through kit buffer cells. The clock generator derives the
non-overlapping phases, the comparator strobe and the logic's latch from the one clock pin. The bias block is fed
by a 20 uA reference current and is not self-biased. The amplifier core (amplifier, trim string, CMFB and gate
shift), the sampler, the comparator and the ladder are drawn, and the bias and the clock generator are not yet.
Every figure below names the netlist that made it: the extracted blocks, schematics or the real-number model.

Pins
----

The pins are those of the top subcircuit ``mdac`` in ``ip/mdac.spice``.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Level and meaning
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, and ground
   * - vinp, vinn
     - in
     - differential input around 0.9 V of common mode, +-0.8 V of full scale. Each side samples onto 1.2 pF
       in phi1.
   * - vrefp, vrefn
     - in
     - references, 1.3 and 0.5 V (Vref = 0.8 V differential). They also feed the comparator ladder, which
       draws at most 20 uA.
   * - vcm
     - in
     - common-mode reference, 0.9 V, for the outputs and the sampler
   * - clk
     - in
     - 5 MHz, 50% duty. The high half is the sampling phase and the falling edge is the sampling instant.
   * - ibias
     - in
     - 20 uA of reference current, sunk by the bias block
   * - t4 to t0
     - in
     - trim code, static CMOS levels, t4 the MSB (see Trim)
   * - rst_n
     - in
     - logic reset, asserted low. It clears the code register to code 3 (D = 0) and all DAC selects.
   * - outp, outn
     - out
     - residue, 4 vin - D Vref differential around vcm, valid until phi2 starts to fall. This stage's own
       switches open on that edge and the outputs move while it falls, so the next stage must hold the residue
       with a switch that opens ahead of it (bottom-plate sampling, as this stage's phi1e leads phi1).
   * - code2 to code0
     - out
     - code D + 3, 0 to 6, code2 the MSB, CMOS levels from kit buffers. It is registered on the logic's latch,
       just after the sampling instant, and holds for the rest of the cycle.
   * - phi2, phi2b
     - out
     - amplify phase and its complement, CMOS levels. The next stage can track the residue in phi2, but its
       sampling instant must come ahead of phi2's falling edge (see outp, outn).

Each code covers one interval of the input, and the residue is the input's distance from that interval's
middle, times four.

.. list-table::
   :header-rows: 1
   :widths: 12 12 40 36

   * - Code
     - D
     - Differential input
     - Residue
   * - 0
     - -3
     - below -0.5 V
     - 4 vin + 2.4 V
   * - 1
     - -2
     - -0.5 to -0.3 V
     - 4 vin + 1.6 V
   * - 2
     - -1
     - -0.3 to -0.1 V
     - 4 vin + 0.8 V
   * - 3
     - 0
     - -0.1 to +0.1 V
     - 4 vin
   * - 4
     - 1
     - +0.1 to +0.3 V
     - 4 vin - 0.8 V
   * - 5
     - 2
     - +0.3 to +0.5 V
     - 4 vin - 1.6 V
   * - 6
     - 3
     - above +0.5 V
     - 4 vin - 2.4 V

An input beyond full scale gives code 0 or 6 and a clipped residue. At +-1.0 V the residue stops at about
+-1.5 V, and the next conversion is not disturbed (over-range deck at the crossings, outside CI, design
notes).

Operating conditions
--------------------

Every figure in this sheet was simulated with the stage driven as below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Condition
   * - supply
     - 1.71 to 1.89 V, through 0.5 ohm
   * - temperature
     - 0 to 85 C
   * - references
     - vrefp 1.3 V, vrefn 0.5 V and vcm 0.9 V, each through 20 ohm, as a reference buffer would drive them
   * - input
     - 0.9 V of common mode, +-0.8 V differential full scale (1.6 Vpp), through 50 ohm a side
   * - clock
     - 5 MHz, 50% duty, 0.2 ns edges, through 50 ohm
   * - bias current
     - 20 uA into ibias, with 1 Mohm in parallel
   * - trim pins and rst_n
     - 0 V or vdd through 1 kohm
   * - load
     - the next stage, 0.6 pF of MIM a side behind a transmission gate that tracks in phi2
   * - start-up
     - from a 1 us supply ramp with every capacitor empty and no preset, the output common mode stays within
       5 mV and the residue within 0.5 LSB of their settled values from the seventh clock cycle after the
       ramp at every corner (startup bench, extracted sampler and core). The other transient benches preset the CMFB and
       the gate shift from an operating point to save time.

The process corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and ff_hot
(ff, 1.89 V, 85 C, resistors and capacitors low). A row that names supply and temperature points is run at
every one of them at each process corner, so "ss_cold, 85 C, 1.71 V" is the slow process, hot, at low supply.

Timing
------

One conversion takes one clock period. The times below are counted from the clock's falling edge (the middle of
each swing) and come from the clock generator's deck at tt on its schematic
(``signoff sim signoff/mdac.toml clkgen_tb --corner tt``, the strobe loaded with 200 fF for the six drawn
comparators), except the settling, which is the settling row's worst figure at tt in the CI run (whole stage,
four blocks extracted).

.. list-table::
   :header-rows: 1
   :widths: 64 36

   * - Event
     - Time
   * - clk falls
     - 0 ns
   * - phi1e falls, the sampling instant
     - 0.4 ns
   * - phi1 falls
     - 1.2 ns
   * - strobe rises, the comparators decide
     - 1.6 ns
   * - latch rises, the logic registers the decisions and the code
     - 3.4 ns
   * - phi2 rises, the amplifier is released
     - 4.9 ns
   * - phi2d rises, the DAC switches follow the selects
     - 5.8 ns
   * - residue within 0.4 mV of its final value (50.7 ns after phi2, tt, 85 C)
     - 55.6 ns
   * - clk rises
     - 100 ns
   * - phi2 falls, and this stage's flip-around switches, CMFB and gate shift open. The residue is valid until
       phi2 starts to fall, so the next stage must hold it with a switch that opens ahead of this edge. The
       function rows read it 2 ns before phi2 falls.
     - 100.7 ns
   * - phi1 rises, the next sample starts
     - 101.7 ns
   * - clk falls, next conversion
     - 200 ns

At tt the strobe rises 1.08 ns after phi1e is off, and the non-overlap is 3.54 ns from phi1 to phi2 and
0.59 ns from phi2 to phi1, counted where each switch's gates pass 10% or 90% of the supply. The rows below give
the worst of these over the corners.

The drawn comparators are slower than their schematic. With 5 mV of input beyond a threshold, q settles 1.39 ns
after the strobe at tt, 2.44 ns at ss_cold and 1.08 ns at ff_hot (comparator_tb, extracted comparators and
ladder), while latch follows the strobe by 1.71, 2.12 and 1.52 ns. So at ss_cold a decision that close to a
threshold can still be moving when latch registers it. Either value of such a decision lies within the code's
redundancy, and the comparator_decisions row, which reads q just before the strobe falls, does not judge this timing. The logic's
timing budget assumes decisions stable 1 ns before latch, which the drawn comparators meet only for inputs
further from the thresholds (design notes, section on the drawn comparator and ladder), and the figure stands on
the pending list.

Rows
----

The figures are those of the clean-clone CI run of ``.ci/run``, whose ``make test`` the README gives. The netlist
column names what the row's bench simulated. "Extracted" blocks are simulated from their extracted netlists
(capacitance only), and every block not named runs from its schematic (the bias and the clock generator always
do). "Whole stage, four blocks extracted" is ``ip/mdac.spice`` with the core, the sampler, the comparators and the
ladder extracted and the routes between cells as estimates. "Model" means the real-number model of
``model/mdac_model.sv``, whose parameters come from block runs at tt.

The specification's rows:

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 20 16 12

   * - Row
     - Limit
     - Worst figure
     - Where
     - Netlist
     - Status
   * - Open-loop DC gain after trim (gain)
     - at least 80 dB
     - 83.75 dB
     - ss_cold, 85 C, 1.71 V
     - extracted core
     - met
   * - Open-loop DC gain, stretch (gain_90)
     - at least 90 dB
     - 83.75 dB
     - ss_cold, 85 C, 1.71 V
     - extracted core
     - missed, a stretch row
   * - Phase margin at beta = 1/5 (phase_margin)
     - at least 55 deg
     - 65.1 deg
     - ff_hot, 0 C
     - extracted core
     - met
   * - Common-mode loop phase margin (cm_phase_margin)
     - at least 45 deg
     - 79.2 deg
     - ff_hot, 85 C
     - extracted core
     - met
   * - Settling of a 0.8 V residue step to 0.4 mV (settling)
     - at most 90 ns
     - 53.6 ns
     - ss_cold, 85 C
     - whole stage, four blocks extracted
     - met
   * - Residue gain error, mean +-3 sigma of 20 mismatch samples (gain_error)
     - +-0.1%
     - +0.085%
     - ss_cold
     - extracted sampler and core
     - met (tt and ff_hot +0.085%)
   * - Input-referred noise, an estimate from .noise and the sampled kT/C (noise)
     - at most 130 uV
     - 122.0 uV
     - ff_hot, 85 C
     - extracted sampler and core
     - met
   * - Differential PSRR at 1 MHz, 20 mismatch samples (psrr)
     - at least 45 dB
     - 85.9 dB
     - ff_hot, sample 9
     - extracted sampler and core
     - met
   * - Total power (power)
     - at most 4 mW
     - 1.93 mW
     - tt
     - whole stage, four blocks extracted
     - met
   * - Stage error over a 16-point ramp at tt (function_tt)
     - at most 0.5 LSB
     - 0.187 LSB
     - tt
     - whole stage, four blocks extracted
     - met
   * - Stage error over a 16-point ramp at every corner (function)
     - at most 0.5 LSB
     - 0.188 LSB
     - ss_cold
     - whole stage, four blocks extracted
     - met
   * - Settled residue, model against transistors (model_agreement)
     - at most 1.0 mV
     - 0.158 mV
     - tt
     - model against block runs, four blocks extracted
     - met
   * - SNDR of the model with an ideal back end (sndr)
     - at least 68 dB, stretch
     - 70.35 dB
     - tt
     - model
     - met, a stretch row
   * - Failures of the logic's self-checking bench (logic_bench)
     - 0
     - 0
     - no corners
     - RTL around an ideal stage model
     - met
   * - Unknown outputs after reset in Icarus (logic_reset)
     - 0
     - 0
     - no corners
     - RTL in Icarus
     - met
   * - Setup slack of the routed logic, 5% derate (setup_slack)
     - at least 0 ns
     - +0.196 ns
     - slow Liberty corner
     - routed logic
     - met
   * - Hold slack of the routed logic, 5% derate (hold_slack)
     - at least 0 ns
     - +0.436 ns
     - fast Liberty corner
     - routed logic
     - met
   * - Routing and DRC violations of the routed logic (route_violations)
     - 0
     - 0
     - no corners
     - routed logic
     - met

The gain-error row holds at every corner. Its mean and sigma over the 20 samples are +0.026% and 0.020% at tt,
+0.017% and 0.023% at ss_cold, and +0.027% and 0.019% at ff_hot, and without mismatch it reads +0.013%, -0.008%
and +0.014%. The summing node's parasitic capacitance Cp is 137 fF at every corner with the sampler drawn, against
100 fF before, and the sampled capacitance 1.25 pF at tt. The flip-around unit (12.08 x 12.085 um against the
units' 12 x 12.17 um) sets the gain a little above 4 to offset the loop's finite gain, and a finer centring on
the extracted array failed the row at ss_cold (design notes, section on the drawn sampler). The stretch gain of
90 dB cannot hold with one code a process, because R/Ro drifts by 46% over supply and temperature at one code.

The project's own rows:

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 20 16 12

   * - Row
     - Limit
     - Worst figure
     - Where
     - Netlist
     - Status
   * - Gain over -0.8 to +0.8 V of output (gain_swing), with cmc held by the bench's servo, so the
       common-mode loop is open
     - at least 74 dB
     - 75.53 dB
     - ss_cold, 85 C, 1.71 V
     - extracted core
     - met with cmc held, missed with the CMFB live at 1.71 V
   * - Residue gain error hot at low supply, no mismatch (gain_error_hot)
     - +-0.1%
     - -0.045%
     - ss_cold, 85 C, 1.71 V
     - extracted sampler and core
     - met
   * - String gate against the shift's reference (gate_shift)
     - +-16 mV
     - -12.5 mV
     - ff_hot
     - extracted sampler and core
     - met
   * - Clock cycles to start up after a 1 us supply ramp, no preset (startup_cycles)
     - at most 10
     - 7
     - every corner
     - extracted sampler and core
     - met
   * - Committed trim code against the trim rule (trim_table)
     - no difference
     - none
     - every corner
     - extracted core
     - met
   * - Comparator offset, 20 mismatch samples (comparator_offset)
     - +-40 mV
     - -25.9 mV
     - ff_hot, sample 12
     - extracted comparators and ladder
     - met
   * - Comparator decisions at 5 mV from every threshold (comparator_decisions)
     - all right
     - all right
     - every corner
     - extracted comparators and ladder
     - met
   * - Strobe after the sampling instant (strobe_after_sampling)
     - at least 0.5 ns
     - 0.92 ns
     - ff_hot
     - clock generator, schematic
     - met
   * - Non-overlap, phi1 falling to phi2 rising (phase_overlap_12)
     - at least 0.2 ns
     - 3.08 ns
     - ff_hot
     - clock generator, schematic
     - met
   * - Non-overlap, phi2 falling to phi1 rising (phase_overlap_21)
     - at least 0.2 ns
     - 0.49 ns
     - ff_hot
     - clock generator, schematic
     - met
   * - Ladder current (ladder_current)
     - at most 20 uA
     - 13.0 uA
     - ff_hot
     - extracted ladder
     - met
   * - DAC break-before-make (dac_break_before_make)
     - no overlap
     - none
     - every corner
     - extracted sampler, schematic clock generator
     - met
   * - DNL of the model with the sampler's unit weights (dnl)
     - +-0.5 LSB
     - 0.137 LSB
     - tt
     - model, unit weights from a run of the extracted sampler
     - met

Each drawn block also has a sign-off of its own (``signoff/core.toml``, ``signoff/sampler.toml``,
``signoff/comparator.toml`` and ``signoff/ladder.toml``). The sign-off's DRC (KLayout and Magic) and LVS are clean
for all four. The core's extracted gain after trim is at least 83.75 dB over the 27 points, the sampler's
break-before-make holds at every corner on a deck of the sampler alone, the six comparators on the drawn ladder
decide right at 5 mV from every threshold, and the ladder draws at most 13.0 uA.

Trim
----

The trim code sets the string's resistance. Each pin bypasses a binary-weighted segment of the string, so a
higher code means a smaller R, more gain and less margin from the edge where the gain turns negative and the
amplifier latches. The string holds 28 + 2 (31 - code) unit devices.

The trim rule is run at 27 C and 1.8 V, for one process corner at a time, on the core alone with servos that
hold its output difference and common mode. The code is stepped from high R towards low R until the signed DC
gain is no longer positive (its phase is nearer 180 than 0 degrees, or the core latched). That code is the edge,
and the chosen code lies 6 codes below it. The back-off covers the drift of R/Ro over supply and temperature.
``make trim`` runs the rule on the extracted core at the three process corners and rewrites
``benches/trim_codes.spice``, and the trim_table row checks that table against the rule in CI.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 30 28

   * - Process
     - Edge
     - Code
     - t4 t3 t2 t1 t0
     - String, unit devices
   * - tt
     - 23
     - 17
     - 1 0 0 0 1
     - 56
   * - ss
     - 26
     - 20
     - 1 0 1 0 0
     - 50
   * - ff
     - 21
     - 15
     - 0 1 1 1 1
     - 60

A tester applies the code of the part's process corner to the trim pins, a 1 as vdd and a 0 as 0 V, and
holds it whenever the stage is powered. The benches apply it from the start of the run. A tt part, for example, gets t4 and t0 at vdd and
t3, t2 and t1 at 0 V. Note that the stage brings neither the core's inputs nor its open-loop gain out to a pin,
so the edge cannot be searched on a part through these pins. The codes above are the rule's result in
simulation, and the code for a part is chosen by its process corner.

Plots
-----

``make plots`` draws the plots below with ``doc/plots.py`` from the runs that ``signoff sim`` leaves under
``build/signoff/``. It needs matplotlib (``doc/requirements.txt``) and stops without drawing when a run, a file
or an expected line is missing or garbled. Every bench below simulated the extracted core, with the other blocks
from their schematics.

.. figure:: open_loop_gain.png
   :width: 600px

   Open-loop gain of the core against its differential output, at the tt trim code of 17, for every supply and
   temperature point at tt. Run: ``signoff sim signoff/mdac.toml ota_ac --corner tt``, extracted core. The
   lowest point is 76.6 dB at +-0.8 V, 85 C, 1.71 V. The bench holds cmc with its servo's 1 F capacitor, so the
   common-mode loop is open at the AC point and the outputs are free to move in common mode. With the CMFB
   live the gain at +-0.8 V of output is lower, and at 1.71 V on the slow corner it misses 74 dB.

.. figure:: settling.png
   :width: 600px

   Residue error against time after phi2 rises, for the +0.8 V residue that follows a -0.8 V one, with the
   0.4 mV band. The dashed lines mark the settling times (45.8 ns at 0 C, 56.3 ns at 85 C). Run:
   ``signoff sim signoff/mdac.toml settling --corner tt``, extracted core.

.. figure:: residue_transfer.png
   :width: 600px

   Residue against input over the stage bench's 16-point ramp, each point coloured by its code, with the ideal
   transfer of each code and the six thresholds (dotted). Run: ``signoff sim signoff/mdac.toml stage --corner
   tt``, extracted core, 0.185 LSB of stage error.

.. figure:: noise_shares.png
   :width: 600px

   Share of the noise power across the next stage's hold capacitors of each device group, at tt and 85 C.
   Run: ``signoff sim signoff/mdac.toml noise --corner tt``, extracted core, 116.3 uV at the input in all.

.. figure:: core_layout.png
   :width: 250px

   The drawn core, rendered from ``build/layout/core.gds`` by ``make layout-picture``.
