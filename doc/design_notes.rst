Design notes
============

These notes keep each design failure met while building the stage, with its cause and the fix that went in.
Figures name the run that made them and say whether it simulated the schematic or the extracted core
(capacitance only). The core is now drawn and every bench that holds it simulates its extracted netlist, so a
schematic figure from such a bench dates from before the drawing.

Amplifier core
--------------

The core is a folded cascode with an NMOS low-Vt input pair, PMOS folding sources and cascodes, and NMOS
cascodes and sinks. The cross-coupled feedback pair is a pair of low-Vt source followers, each with its own
weak-inversion sink, and the trim string sits between their sources. Each follower is split into eight units:
one feeds the opposite folding node and seven dump into vdd, so the fed-back current is an eighth of the
string's current and R can be eight times smaller for the same Ro. The string's gate is driven by a
switched-capacitor level shift from the outputs' common mode (``ip/gateshift.spice``), and the SC CMFB takes
its refresh reference from a replica of one half of the amplifier.

Every wide device is written as the fingers that are drawn (24/2 folding-source fingers, 27/1.5 P cascode
fingers, 16/2 tail units), because the models' width-dependent terms make one 500 um gate a different device
from forty 12.5 um ones. The table below gives the sizes of the second pass and what each one buys.

.. list-table::
   :header-rows: 1
   :widths: 24 28 48

   * - Group
     - Size
     - Reason
   * - tail
     - 30 units of 16/2, about 540 uA
     - pair current for gm at the larger load
   * - input pair
     - 3 fingers of 13/0.5 lvt a side
     - near weak inversion, so the pair's share of the noise rises; the summing node's Cp stays near 70 fF
   * - folding sources
     - 36 fingers of 24/2 a side, about 335 uA
     - about 60 uA more than the pair takes, for the cascode branch
   * - P cascodes
     - 9 fingers of 27/1.5 a side
     - L = 1.5 holds the gain at 1.3 V out; L = 2 makes R/Ro drift too far (see below)
   * - N cascodes
     - 6 fingers of 16/2 a side
     - L = 2 for output resistance at 0.5 V out and 85 C. A finger is at most 16 um wide, so that every
       diffusion stays within 15 um of a substrate tap (latch-up rule LU.2)
   * - sinks
     - 6 fixed and 6 CMFB-controlled units of 4/2 a side
     - fixed to controlled 1:1, as in the replica
   * - differential load
     - 0.7 pF MIM between outp and outn
     - band-limits the noise without loading the common-mode loop
   * - CMFB reference
     - a third of one half, finger for finger
     - vcr is where cmc must sit for the outputs to be at vcm
   * - vbpc branch
     - 80 uA (four times the first cut)
     - pulls vbpc back within nanoseconds after the folding nodes kick it
   * - trim string
     - 0.42/0.45 lvt units, 14 fixed and 31 switched a half
     - a short string, so its distributed RC is four times faster than with 0.9 um units

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A regular-Vt input pair needed 0.8 V of Vgs and left the tail 0.1 V.
     - nfet_01v8 threshold with body effect at 0.9 V of input common mode.
     - Low-Vt input pair.
   * - The sinks sat at 0.11 V.
     - vbnc too low.
     - A weaker vbnc diode, which leaves the sinks at about 0.24 V.
   * - The SC CMFB could hardly move the sink current.
     - With every sink on cmc the node carried 1.4 pF against 50 fF sense capacitors.
     - Fixed sinks plus one small control device a side.
   * - The followers' drains at the opposite outputs reversed at +-0.4 V a side.
     - The device needs Vgs of the output swing plus its saturation voltage, about 0.9 V.
     - Drains moved to the folding nodes (about 1.4 V), which keeps them saturated.
   * - A follower source reached 0.07 V at 0.5 V out.
     - Follower Vgs too large.
     - Followers made four times wider.
   * - With a one-eighth current split the latch edge fell outside the 5-bit range.
     - R too small for the available string.
     - A one-quarter split and 0.9 um string units.
   * - Widening the PMOS devices under a fixed vbpc pushed the folding sources into triode (A0 51 dB).
     - vbpc did not follow the new sizes.
     - Reverted.
   * - A0 moved by 1 dB for every 90 mV of supply and the core latched at 1.89 V.
     - vbpc referred to vdd, so the folding sources' headroom moved with the supply.
     - vbpc taken from a res_high_po resistor to ground, which holds the folding nodes when vdd moves.
   * - A back-off of 2 codes latched at 0 C.
     - The latch edge moves by 5 codes between 27 C and 0 C.
     - A back-off of 6 codes.
   * - The stage missed its function row by 2.0 LSB, at the ramp's +-0.6 V residues (stage, tt).
     - The gain fell from 90 dB at zero output to 57 dB at +-0.8 V. The P cascodes left saturation above about
       1.1 V of output (the folding sources took a fixed 0.44 V), the N cascodes were short at 0.5 V, and the
       follower sinks went into triode at low output.
     - Folding sources of 500/2 held 0.25 V below vdd by a replica, wider cascodes at lower current, and
       follower sinks in weak inversion from their own diode. The stage error fell to 0.30 LSB.
   * - Wider cascodes lowered the folding nodes to 1.43 V.
     - Lower source-to-gate voltage under a fixed vbpc.
     - vbpc from a replica of the cascode on a small triode device.
   * - With the replica's triode device 8 um wide, the folding sources went into triode and no code latched.
     - The replica set too low a drop.
     - The device is 4 um wide.
   * - With lower cascode current the amplifier latched at every code.
     - A0 rose, so Ro fell below the string's smallest R at a 1/4 split.
     - A 1/8 split.
   * - The control sinks needed cmc 58 to 84 mV above vbn, which lifts the output common mode by as much in the
       stage, where the SC CMFB has no integrator.
     - Fixed and controlled sinks out of proportion.
     - Two fixed units and a 12/1 control device a side. The stage now reads a 9.9 mV common-mode error.
   * - The string's overdrive fell to 0.42 V when the bias mirrors went to L = 2.
     - The gate bias device's current moved.
     - A gate bias device of 8/2 (0.49 V of overdrive).
   * - The first cut's core, drawn with its 500 um folding sources and 160 um cascodes as 12.5 and 10 um
       fingers, gave 84.2 dB at tt against the schematic's 94.3 dB, and its latch edge moved by seven codes
       (core_ac, extracted). The schematic with the same fingers gave 85.1 dB.
     - The models' width-dependent terms: one wide gate is not the device that is drawn.
     - Every wide device is written as its fingers in the schematic.
   * - A CMFB reference scaled to an eighth with 2 and 4 um devices put the outputs 16 to 24 mV below vcm
       (ota_ac servo, all corners).
     - Narrow-width threshold shift of the small replica devices against the 16 um units.
     - The replica is built of the same fingers as the amplifier, at a third. The outputs now sit within
       1 mV of vcm at every corner (cmc against vcr at the ota_ac operating point).
   * - The settling residue stopped at 0.67 V instead of 0.8 V, and vcr sat at 0 V in the transient.
     - The replica's tail was not scaled with the rest, so it took all the replica source's current and the
       cascoded diode starved.
     - The replica's tail scaled with the rest.
   * - P cascodes of L = 2 (and 1.75) made the core latch at 0 C and 1.89 V at the codes the rule chose.
     - Higher cascode gain widens the drift of Ro over supply, and the 6-code back-off no longer covers it.
     - L = 1.5, which still lifts the gain at 1.3 V out (gain_swing 73.7 dB at ss_cold, 85 C, 1.71 V against
       68.4 dB in the first cut).
   * - After the current went up the latch edge sat at codes 28 to 29, at the top of the 5-bit range.
     - Lower Ro needs a smaller R.
     - The fixed part of the string was resized until the edges sat at 25, 26 and 23 (tt, ss, ff).
   * - Settling at ss_cold, 85 C took 76 to 79 ns, with a -0.5 mV tail that decayed over about 25 ns.
     - The folding nodes kick vbpc up by 100 mV through 4.8 pF of cascode gate when the pair steers the
       whole tail, and the bias pulled it back with only 20 uA.
     - The vbpc branch runs at 80 uA: 59.6 ns at ss_cold, 85 C (settling, schematic). A string of 0.45 um
       units at a 1/8 split, tried first, did not move the tail, and was kept for its faster RC.
   * - The gate shift settles 7 to 15 mV below its reference (gainerr, schematic).
     - Charge injection of the shift's switches onto about 0.2 pF of string gate, and the outputs' own
       common-mode error of 3 to 4 mV.
     - Not fixed: it is below one trim code (about 19 mV of overdrive), and a project row holds it within
       16 mV. Doubling the shift capacitors brought it from -12.7 to -8.4 mV at tt.
   * - The gain over the swing stayed under the 74 dB row at ss_cold, 85 C, 1.71 V after three changes on
       the P side (69.3, 71.5 and 74.7 dB, the last latching at 0 C and 1.89 V, ota_ac, schematic).
     - The N cascodes, three 16/1 fingers a side, lost their output resistance at 0.5 V out and 85 C.
     - Six fingers of 16/2 a side, and the replica's N cascode at 16/2 as well (two fingers, a third). The
       codes were retrimmed on the extracted core to 17, 20 and 15 (tt, ss, ff). gain_swing was then 75.56 dB
       at its worst point, ss_cold, 85 C, 1.71 V (ota_ac, 27 points, extracted), and 75.53 dB in the
       clean-clone CI run after the low-Vt switches went in.

Comparator, ladder, sampler and clock
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The comparators ignored the references.
     - Kickback swung the 17 kohm ladder taps by 389 mV.
     - A 1 pF MIM capacitor on each tap.
   * - Comparator offset above 20 mV, favouring the last decision.
     - The NAND hold latch loads its two inputs differently depending on its state.
     - Two equal inverters a side ahead of the hold latch.
   * - The outer thresholds moved about 9 mV inwards.
     - Common-mode kick on the reference taps.
     - Minimum-length kickback dummies under each input, driven through two inverters.
   * - At ss_cold the first decision after the operating point was lost with a tail of W = 4 (W = 2 failed at
       ff_hot).
     - The StrongARM tail floated during reset. It crept up through the input pairs after each decision and
       sat higher at the operating point than after 100 ns of reset, so the first decision had an offset of
       its own (up to 4 mV at the outer threshold, tt).
     - A reset device on the tail (xrt). The decision row now judges the first decision too.
   * - The clock generator's delay cells were about four times slower than planned.
     - Long channels on both inverters of a cell.
     - Fewer cells.
   * - The phi2-to-phi1 non-overlap was 0.17 ns.
     - One delay cell too few in phi1e's enable path.
     - A delay cell added (0.51 ns at ff_hot).
   * - The top plate settled with a 9 ns time constant.
     - Top-plate switch too small.
     - Widened from 2 to 4 um.
   * - At ss_cold the sampler's standard-Vt gates near vcm were barely on (17.5 mV top-plate error).
     - Threshold plus body effect at 0.9 V.
     - Low-Vt transmission gates throughout.
   * - At ff_hot the stage error followed the DAC code rather than the residue (function row, schematic).
     - Charge injection of the top-plate transmission gates. The share of a switch's channel charge that
       stays on the top plate depends on the bottom path's resistance, which follows the input, and it left
       0.85 mV of differential residue error at ff_hot.
     - Lone low-Vt PMOS top-plate switches of 8/0.35, which leave under 0.07 mV and settle the top plates
       as fast as the old gate (sampler_tb, ss_cold).
   * - The comparator offset row (40 mV) was missed at ss_cold: 45.1 mV, sample 18 of 20
       (comparator_offset, schematic).
     - Most of the offset is the cross-coupled latch's, which the input pairs' gain hardly divides. Doubling
       the input pairs' width barely moved it. Four times the latch area at L = 0.15 reached 27 mV, but its
       drain capacitance moved the inner thresholds by more than 5 mV at tt.
     - The latch at L = 0.3, twice the area at the same width: worst 37.2 mV at ss_cold, 30.9 mV over tt and
       ff_hot, and the 5 mV decisions still right at the three corners (comparator_tb, delay 0.55 ns at tt,
       0.76 ns at ss_cold, 0.43 ns at ff_hot).

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The gain-error deck read its +40 mV conversion as 0 V.
     - ngspice's numparam holds a parameter a hair above its value inside a .func, so ``k == warmup`` was
       false.
     - Levels compare against half-integers (``k < warmup - 0.5``).
   * - The gain error read -0.13% and moved with what the deck saved.
     - The input was read at the sampling instant, where the switches' own kick reaches the pins.
     - The input is read 1 ns ahead of the sampling instant (-0.05% at tt).
   * - The stage deck lost its whole run.
     - ``>`` in a .control expression is an output redirect.
     - ``gt``.
   * - The trim table could not be rewritten.
     - signoff exits 1 when the trim_table row misses, which is exactly when the table is stale.
     - ``mdac.trim write`` accepts that one miss and refuses any other failure.
   * - .noise aborted.
     - Its input source had no AC value, and a ``save`` list left it nothing to save.
     - A dummy input source with ``ac 1``, and no save list in the noise deck.
   * - Comparator decisions moved by several mV, and the 5 mV decision row had passed only under the
       trapezoidal rule. The gain-error deck's input read rang by 0.6 mV at tt.
     - Trapezoidal steps ring on nodes behind low source resistances, such as the comparator inputs behind
       50 ohm, whose time constant is a few ps.
     - The comparator decks and the settling, gain-error and stage decks use ``method=gear`` with an explicit
       largest step: 1 ns in settling and gainerr, 2 ns in stage and 5 ns in comparator_offset (comparator_tb
       keeps its 0.05 ns step). The decision row was re-examined under gear and is judged there.
   * - psrr read 81.7 dB with the common-mode loop open.
     - The fixture held cmc on 1 F, so the CMFB did nothing at 1 MHz, and the phases came from an ideal source
       rather than the rippled supply. A 1 GH inductor into cmc, as in the stability bench, puts an inductor
       into the CMFB node, and it left the AC solution lopsided between the halves (output noise 8% high).
     - A transconductor servo on 1 F feeds cmc through 1 Tohm, so the CMFB's own capacitors close the loop
       at 1 MHz, and the high phases come from vdd through 50 ohm. About 96 dB (psrr, schematic, before the
       N cascodes were lengthened).
   * - A stage run was void.
     - The logic's d_cosim library was rebuilt under the running stage deck.
     - The library depends on the RTL only, not on the Makefile, so an edit of the Makefile does not rebuild
       it. It must not be rebuilt while a stage deck runs.
   * - The model bench's transistor ramp read 2397 mV of disagreement: its residues were nowhere near the model's.
     - The bench wrote the stage deck into its own run folder, where the deck's relative path to the logic's
       d_cosim library did not resolve. ngspice said "failed to load" and ran on without the decision logic, so
       its residues were not the stage's.
     - The model bench writes the deck with the project's root spelled out, and a block run whose log holds
       "Cannot open shared library" or "failed to load" is an error, not a figure (tests in
       ``tests/test_model.py``).
   * - The noise bench put 78% of the output noise under 'other' once the core was extracted.
     - The extracted core is flat (X0, X1 and so on), so the schematic's instance paths matched nothing.
     - The noise post groups the extracted core's transistors by their nets (a gate on vbp with a drain on a
       folding node is a folding source, and so on), read from the run's own netlist.
   * - A clean-clone CI run stopped in pytest once the noise post read the run's netlist.
     - The post's test built a run folder without ``cells.spice``, which the post now needs to group the
       extracted core's devices.
     - The test writes a small netlist into its folder, and a new test checks that a missing or coreless netlist
       fails the post.
   * - A comparator deck with a largest step of 0.5 ns (or 0.1 ns) ran seven (or two) times faster but lost
       a 5 mV decision at ss_cold and at ff_hot.
     - A StrongARM that regenerates from 5 mV needs the step to follow its first few hundred picoseconds.
     - comparator_tb keeps the 0.05 ns step that its step argument sets. The sampler deck takes 0.2 ns,
       which moved only its track settling time, by 0.02 ns.
   * - A gain-error run spent a fifth of its time reading its own netlist twice.
     - ``alterparam`` needs a ``reset``, which reads the netlist again. The preset levels were passed that way.
     - Ideal switches hold cmc and the string's gate on sources that ``alter`` sets, closed for the first 5 ns
       of the transient, and ota_ac alters a source for its output target instead of a parameter.
   * - The stage bench printed -21.4 mV of output common-mode error at its first conversion (tt, extracted
       core, supply ramp of 1 us, 12 warm-up cycles).
     - The SC CMFB keeps about 0.58 of its error from one cycle to the next, and two or three cycles after the supply
       ramp the outputs leave by about 0.9 V together and start over. Holding cmc and the string's gate on their
       levels until the ramp ends did not stop that excursion, so it is not the CMFB's empty capacitors. A 1.2 us run
       of the stage deck (tt, extracted core) shows the mechanism. The gate shift's reference tr is a 0.42/3.5 diode
       fed by a PMOS source, a node of high resistance, and in phi1 the shift's capacitors dump onto it the charge
       that the outputs' common mode put on them in phi2. While the common mode is still high after the ramp, tr
       climbs from 0.35 V to 1.5 V over four cycles, the string's gate follows it in phi2, and the lower R
       strengthens the positive feedback. The common mode reaches the rail before the CMFB pulls it back.
     - Fixed later with larger refresh capacitors in the CMFB (section on start-up), where a trial with tr held
       stiff showed that tr does not set the start-up. Before that, a stiffer tr (a wider diode or a follower)
       was thought to end the excursion, but it would move the string's overdrive and so every trim code.
       A supply ramp of 0.2 us and 13 warm-up cycles left -6.7 mV at tt,
       -5.8 mV at ss_cold and -8.8 mV at ff_hot (stage, extracted core), against the 5 mV aimed for, and -6.9,
       -6.8 and -10.2 mV in the clean-clone CI run after the low-Vt switches went in. About -4.8 mV of
       that is how the common mode moves with a 0.72 V residue (the last conversion reads -4.8 mV at tt), and later
       conversions read -1 to -2 mV. The residues did not move by more than 10 uV between the 1 us and 0.2 us ramps.
       With the levels held until the ramp ended and only 4 warm-up cycles, the first conversions carried up to
       -0.35 V of common-mode error and the first residue was 6 mV off. The stage deck now starts as the block
       decks do: the supply is on from the start, cmc and the string's gate are preset with .ic to vcr and tr read
       from an operating point in phi1, and three cycles pass before the first conversion. Against the 13-cycle
       deck after the ramp, no residue moved by more than 7 uV and no code changed at any corner, and the first
       conversion's common-mode error is -5.6 mV at tt, -4.5 mV at ss_cold and -6.4 mV at ff_hot (signoff sim of
       stage, extracted core), still above the 5 mV aimed for at tt and ff_hot. A run took 212 s at tt instead of
       about 330 s.

Gain error at ss_cold
---------------------

The gain-error row was missed at ss_cold: -0.186% as mean minus three sigma over 20 samples (mean -0.088%, sigma
0.033%, CI run, extracted core), while tt (-0.097%) and ff_hot (-0.091%) met it. Without mismatch at ss_cold,
0 C, the slope over +-0.16 V of residue was -0.086% and the slope over +-0.8 V -0.036%, so the small signal was
the problem. The +-0.16 V residues fell 0.13 mV short of 4 vin and the +-0.8 V ones 0.29 mV, far from
proportional.

The open-loop gain did not explain it. ota_ac gives 89.4 dB at zero output and 82.6 dB at +-0.8 V there, and
84 dB or more in each of the 20 mismatch samples, about 0.02% of gain error. Moving the string's gate by 6 or
12 mV, as the gate shift does, changes that gain by less than 0.6 dB. Doubling the top-plate switches changed no
residue by more than 10 uV. Reading the residue earlier showed a slow tail: at ss_cold, 0 C a +0.16 V residue
read 0.159594 V 30 ns before the read instant, 0.159816 V 10 ns before and 0.15987 V at it, still rising, while at
tt none moved by more than 5 uV over those 30 ns. The settling row, with its 0.8 V step, does not catch it. The
tail stayed with the feedback units' drains moved to vdd, with the trim code at 16 or 24 instead of 20, with twice
the follower current, and with the string's gate or cmc held on an ideal source; what moved with it was the
summing node's common mode, kicked by 1.5 to 2 mV at the start of phi2 and recovering in about 20 ns.

Cause. Three groups of minimum regular-Vt transmission gates sit at mid-rail in phi2: the CMFB's refresh
switches, the gate shift's switches (both between the outputs and capacitors of 50 and 100 fF) and the next
stage's sampling gate in the benches' fixture. At ss, 0 C and 1.71 V both halves of such a gate have 0.8 to
0.9 V of gate-source voltage, and with the source 0.9 V above its body a regular-Vt threshold comes close to that
(an estimate from the models' thresholds, not a run), so they conduct weakly, and the charge that each output
shares with those capacitors keeps flowing well into the read window. The stage's own sampler already used low-Vt gates
(nfet L = 0.15, pfet L = 0.35); a next stage of this pipeline is the same circuit, so the fixture should have
used them too. The gain-error deck without mismatch at ss_cold, 0 C on the extracted core, with the regular-Vt
groups replaced one at a time by low-Vt ones (residues in V for vin = +-0.04 V, 30 ns and 10 ns before the read
instant and at it):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Low-Vt switches in
     - 30 ns before
     - 10 ns before
     - at the read
   * - none (as built)
     - 0.159594
     - 0.159816
     - 0.159870
   * - next stage
     - 0.159712
     - 0.159856
     - 0.159894
   * - next stage and CMFB
     - 0.159782
     - 0.159876
     - 0.159904
   * - next stage and gate shift
     - 0.159896
     - 0.159940
     - 0.159950
   * - CMFB and gate shift
     - 0.159856
     - 0.159941
     - 0.159953
   * - all three
     - 0.159964
     - 0.159963
     - 0.159963

Fix 1: the CMFB's and the gate shift's switches are low-Vt (nfet W = 0.42, L = 0.15; pfet W = 0.84, L = 0.35,
the least L of the low-Vt pfet) in the schematic and in the drawn core, and the next stage's gate in the fixture
and in the AC benches is the sampler's low-Vt gate. The core passed DRC, LVS and its gain row after the change
(``signoff run -j 1 signoff/core.toml``). The tail is gone, and the small-signal slope at ss_cold, 0 C rose from
-0.086% to -0.022%. Over 20 samples the row read -0.116% at ss_cold (``signoff sim signoff/mdac.toml gainerr
--corner ss_cold``, extracted core): mean -0.036%, three sigma 0.080%. The gate shift's distance at ss_cold moved
from -5.9 mV to -9.7 mV.

Fix 2: what was left is the loop's finite gain at +-0.8 V of residue (82.6 dB at ss, 0 C, 5/A = 0.037%), which
sets the mean, against three sigma of 0.075 to 0.09% from mismatch, which leaves no room for a mean of -0.035%.
The flip-around unit of each side is one 5 nm grid step shorter (12 x 12.165 um against 12 x 12.17 um), so the
ideal gain 1 + (C0 + C1 + C2)/C3 is about 0.03% above 4 and the spread is centred on 4. The DAC's steps scale
with the same 1/C3, so they keep their ratio to the gain. With both fixes (``signoff sim signoff/mdac.toml
gainerr``, all three corners, 20 samples each, schematic sampler and extracted core):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Mean
     - Three sigma
     - Worst
     - No mismatch, 85 C and 1.71 V
   * - tt
     - +0.010%
     - 0.079%
     - +0.089%
     - -0.036%
   * - ss_cold
     - -0.001%
     - 0.089%
     - -0.090%
     - -0.043%
   * - ff_hot
     - +0.013%
     - 0.075%
     - +0.088%
     - -0.028%

The row holds with about 0.01% to spare on either side, which is less than one sample's spread. Larger units would
widen it as the square root of their capacitance (450 fF for 0.82 of the sigma) at the cost of load, settling time
and current, and were not tried.

In both clean-clone CI runs ``signoff`` noted that a gain-error operating point converged only through
ngspice's transient fallback, after gmin and source stepping failed. The second run's logs show which: the first
operating point of tt, sample 3, the one that gives the levels for the presets; no other of the 66 runs needed
it. Its levels lie with
the other samples' (the CMFB reference vcr at 0.734 V against 0.723 to 0.732 V for samples 2 and 4 and the
unmismatched run, the shift's reference tr at 1.524 V against 1.505 to 1.515 V), and its gain error, -0.042%,
lies inside the spread of the row. The run was kept as it is; why that sample's operating point is hard to
find was not looked into.

Model
-----

``model/mdac_model.sv`` is the stage in real numbers: the sampled input with kT/C noise from seeded draws, six
thresholds with their offsets, each unit's own weight against the flip-around unit, the open-loop gain as a table
over the output, slewing and then a two-pole response over the amplify phase, the output common mode and
clipping. ``mdac/model.py`` writes its parameter file from block runs at tt on the extracted core: the sampler's
unit capacitances from an AC run of the sampler in phi2, the core's gain at nine outputs from ota_ac, the loop's
crossing and margin from stability, the slew rate from the settling deck's step, the largest output from a
swing deck, the thresholds from the ladder and the offsets from the comparator deck. At tt these gave a unit of
299.4 fF, a top-plate parasitic of 0.028 of the feedback unit, 85.2 to 92.2 dB of gain over the swing, 1.75 V of
swing, a crossing of 30.2 MHz with 65.5 degrees of margin, 61 V/us of slew, 58.8 uV of amplifier noise at the
input and comparator offsets of 1.2 to 4.2 mV.

The ``model`` bench then runs the stage's 16-point ramp on the transistors, feeds the model the transistors'
own decisions with the seeded noise off, and prints the worst settled-residue difference; it also runs the
model with ideal back-end stages over a long coherent sine with its noise on. Its run at tt before the low-Vt
switches went in (``signoff sim signoff/mdac.toml model --corner tt -j 1``, extracted core) read
``agree_mv`` = 0.121 mV against the 1 mV row and ``sndr_db`` = 70.3 dB against the 68 dB stretch row; the
``linearity`` bench read ``dnl_lsb`` = -0.053 LSB against 0.5 LSB. A residue at 0.78 V of input, for instance,
read 0.721191 V on the transistors and 0.721312 V in the model. In the clean-clone CI run, after the low-Vt
switches and the shorter flip-around unit and with the preset stage deck, ``agree_mv`` read 0.128 mV, ``sndr_db`` 70.2 dB and ``dnl_lsb``
0.137 LSB. The shorter flip-around unit puts the stage's gain about 0.03% above 4, which an ideal back end
sees as a step at each threshold: 0.03% of the 0.8 V residue is 0.24 mV, about 0.15 LSB referred to the
residue (1.56 mV). That estimate, not a run, is the likely reason the DNL moved from -0.053 to 0.137 LSB. The planted DAC unit drawn 1.1 times its size read
1.02 LSB in that run and failed the row. The model rows are run at tt only, as the rows name: the model is
judged against the transistors where the block runs that give its parameters were made.

Logic
-----

The first logic registered the six decisions on latch and removed bubbles behind the registers, so the selects
arrived 2.1 to 2.6 ns after latch at the slow Liberty corner, after the DAC drivers had acted on phi2d. Bubble
removal and the selects now sit ahead of the registers, which the decisions allow: they are stable 1 ns before
latch. A first version counted the ones of the cleaned thermometer and decoded the count into the selects. That
path is four gate levels from the decision pins, and the flow put it at -0.511 ns of setup slack at the slow
corner (ss, 100 C, 1.60 V, 5% derate). The logic now forms each unit's select from a mirrored pair of cleaned
decisions, clean[3 + i] and clean[2 - i]: +Vref when both are 1, -Vref when both are 0, common mode when they
differ. That is a majority of three and one gate from the pins, never selects both references, and sums to the
count of ones less 3 for any pattern, so D is right even for patterns that are not thermometer codes. The code
for the back end is decoded from the select registers, given 10 ns after latch against the 98.5 ns until phi2
falls.

The ``logic`` bench runs ``benches/logic_tb.sv`` around the RTL in Icarus: all 64 decision patterns, every
thermometer code and every single bubble with thermometer selects required, selects never both set and summing
to D for every other pattern, reset in the middle of a conversion, and a latch edge with the decisions still
moving. A reset test (``benches/logic_reset_tb.sv``) counts unknown outputs. At its run
(``signoff sim signoff/mdac.toml logic``) it made 267 checks with no failure, and 61110 output bits after reset
with no unknown. The planted broken bubble removal fails 76 checks.

Logic flow
----------

``flow/run.sh`` takes the logic through the kit's stock OpenROAD flow on sky130_fd_sc_hd with ``flow/config.mk``
and ``flow/constraint.sdc``, and times the routed design at the slow corner (ss, 100 C, 1.60 V) and the fast
corner (ff, -40 C, 1.95 V) with a 5% derate either way. The SDC counts from latch at the pin: decisions settle
199 ns after the previous latch edge, 1 ns before the next, and the selects must be at the pins 2 ns after latch.
At its run (``signoff sim signoff/mdac.toml flow``) the setup slack was +0.196 ns at the slow corner (worst path
dec[2] to dn[1]), the hold slack +0.436 ns at the fast corner, and routing left no violation. The flow's own
``make lvs`` fails as installed and is not used.

CI time
-------

CI has 120 minutes on a machine of 8 cores now and perhaps 2 later, and the specification aims at 30, so the
whole ``.ci/run`` must stay at or under 30 minutes of wall time on 8 cores and 120 CPU-minutes (user plus sys),
which a 2-core machine still finishes in about 65 minutes. The clean-clone run with an empty HOME and the four
drawn blocks (core, sampler, comparator, ladder), the start-up row and its fault took 24 min 15 s of wall time and
111.0 CPU-minutes (108.5 user and 2.5 sys). Its first run, with the block configurations signed off one run at a
time (``-j 1``), took 30 min 19 s and 109.6 CPU-minutes with the same figures: the comparator's configuration
alone took nine minutes there, so the block configurations now run their three corners side by side (``-j 3``).
Before the blocks were drawn, the run took 11 min 43 s and 65.5 CPU-minutes.

The table gives each bench's time in the 24-minute run, summed over its runs from the times of each run's files
(single-threaded runs, so close to their CPU time), beside the same sums in the run with only the core drawn. The
sums of the SPICE runs come to about 98 minutes, and the commands (model, linearity, flow, logic, trim) and the
DRC, LVS and extraction of the five configurations make up the rest.

.. list-table::
   :header-rows: 1
   :widths: 40 10 16 16 18

   * - Bench
     - Runs
     - Minutes in all
     - Seconds a run
     - Minutes, core drawn only
   * - gainerr (extracted sampler and core)
     - 66
     - 34.5
     - 31
     - 28.6
   * - stage, in ``make test`` (whole stage)
     - 3
     - 13.5
     - 271
     - 12.1
   * - stage at tt, in ``make``
     - 1
     - 3.8
     - 228
     - not run
   * - settling
     - 6
     - 6.0
     - 60
     - 4.7
   * - comparator_offset (extracted comparators and ladder)
     - 60
     - 5.4
     - 5.4
     - 3.5
   * - startup (new)
     - 3
     - 5.3
     - 106
     - new
   * - fault small_refresh_capacitors, startup again (new)
     - 3
     - 4.5
     - 91
     - new
   * - comparator_tb in ``signoff/comparator.toml`` (new)
     - 3
     - 4.6
     - 92
     - new
   * - fault unmirrored_pair_drains, comparator_tb again (new)
     - 3
     - 4.8
     - 95
     - new
   * - comparator_tb in ``signoff/mdac.toml``
     - 3
     - 4.6
     - 93
     - 3.3
   * - ota_ac
     - 27
     - 4.7
     - 10.5
     - 4.4
   * - psrr
     - 60
     - 2.2
     - 2.2
     - 2.8
   * - core_ac and its fault uncrossed_feedback (``signoff/core.toml``)
     - 54
     - 2.1
     - 2.4
     - 3.4
   * - sampler_bbm in ``signoff/sampler.toml`` (new)
     - 3
     - 0.4
     - 7.1
     - new
   * - ladder_tb in ``signoff/ladder.toml`` (new)
     - 3
     - 0.0
     - 0.2
     - new
   * - noise, sampler_tb, clkgen_tb, stability, ladder_tb
     - 18
     - 2.0
     - -
     - 2.9 with trim and logic

The new benches and configurations add about 24 CPU-minutes: the start-up row and its fault about 10, the
comparator's configuration and its fault about 10, and the sampler's and ladder's configurations about 1 each
with their DRC, LVS and extraction. Drawing the blocks added the rest, about 20 CPU-minutes, mostly in gainerr,
the comparators' benches and the stage, whose extracted netlists are larger.

A failure met here: the CPU time of one and the same run is not steady on this machine. Before the stage deck was
preset, three clean-clone runs of one design printed the same figures and took 76.2, 86.4 and 102.3 CPU-minutes
(13 min 37 s, 15 min 42 s and 18 min 35 s of wall time); the last was above the cap of 100 CPU-minutes that
held then. The decks were the same, and
the stage runs moved most, from 314 to 547 s a run, so the spread is the machine's: its cores are virtual, and
eight long runs side by side probably contend for them. The cure was a shorter deck, not a different count of
jobs: the stage deck now presets the CMFB and the gate shift and warms up for three cycles instead of thirteen
(section on benches, the table's row on the stage's common-mode error). That took a stage run at tt from about
330 to 212 s alone and the CI run's stage time from 15.7 to 12.1 minutes. The two runs with four drawn blocks
took 109.6 and 111.0 CPU-minutes, 1.3% apart, but a third clean-clone run of the same decks took 123.0
CPU-minutes and 25 min 35 s, above the 120 CPU-minutes, and a fourth 111.5 CPU-minutes and 24 min 2 s. Every bench was slower in it alike (gainerr 38 s a run
against 31, the stage 297 s against 271), so the host's spread is back, and it stands on ``signoff/pending``.
Moving the comparator's own row to its offset deck (15 s a corner against 92) was tried and dropped, because the
planted unmirrored drains leave the offset without mismatch inside its limit. The gain-error and stage decks are
the first places to look for time, and the rows still to come (wake-up, power-down power, the half-rate gain, two
more block configurations) need short decks.

The gain-error runs are the largest share. Each one reads a netlist of about 700 transistors with their mismatch
parameters (about 13 s of its time) and integrates five cycles with the clock's edges. What shortened the decks:
one thread a run, the gain-error presets set with ``alter`` instead of a ``reset`` (which read the netlist twice),
one warm-up cycle after the presets instead of two, a final-value window of 220 ns instead of 380 ns in settling
(the residue is within 1 uV of its later value from 200 ns on), and a largest step of 0.2 ns in the sampler deck.
The stage deck is preset and warms up for three cycles, where it had 13 after a supply ramp (see above). The
stage runs at 2 ns and gainerr and settling at 1 ns. Against the 0.1 ns that ``tran 0.1n`` alone would pin,
gainerr moved no residue by more than 17 uV (0.001% of gain error) and took 73 s instead of 30 s, and settling
read 57.0 ns instead of 57.5 ns and took 148 s instead of 53 s (tt, 85 C for settling, extracted core, one run of
each).

Runs outside CI
---------------

DAC select timing (``make once``, deck ``benches/dac_timing.spice``, tt, schematic). The whole stage ran eight
conversions with the input alternating between +0.75 V and -0.75 V, so every select changed between D = +3 and
D = -3 at each latch edge. No unit ever had two of its three channels conducting (``channels_together = 0``), and
in no cycle did the channel of the previous code rise above 0.3 V on its gate (``old_code_pulses = 0``, largest
stray 2.5 mV). This run was made at tt only.

CMFB and gate-shift presets (gain-error block deck, tt, schematic). The transient block decks start in phi1, read
vcr and tr from an operating point, and preset cmc and the string's gate to them with .ic before two warm-up
cycles. With the presets the output common-mode error at the first measured conversion was +9.65 mV, and
-71.3 mV without them.

Crossings
---------

The locked corners pair the slow process with cold and the fast one with hot. The runs below cross them the
other way, once and outside CI, with ``make crossings`` (configuration ``benches/crossings.toml``). Every figure
in this section comes from that run, on the extracted core (capacitance only) with the other blocks from their
schematics, one run per corner and no mismatch. Each corner keeps its process's committed trim code.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 16 24 16

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Trim code
   * - ss_hot_low
     - ss
     - 1.71 V
     - 85 C
     - low
     - 20
   * - ff_hot_low
     - ff
     - 1.71 V
     - 85 C
     - high
     - 15
   * - ff_cold_high
     - ff
     - 1.89 V
     - 0 C
     - high
     - 15

ss_hot_low is the slow process hot at low supply. ff_hot_low is the fast process at the same point, where the P
side has the least headroom. ff_cold_high is where the gain is highest and the code sits nearest its latch edge.
Each corner ran ota_ac, settling and stage, and the over-range and trim sweep decks described below. Stability,
gain error, noise, PSRR and the block benches were not run at the crossings. The figures below are from a run
with the circuits and decks of the CI run of that time (comparator latch at L = 0.3, stage deck with its 0.2 us
supply ramp and 13 warm-up cycles, before the low-Vt switches). An earlier run with the older stage deck (1 us ramp, 12 cycles) read -20 to -21 mV of
common-mode error at the first conversion, and the same gains, settling times and stage errors within 0.01 LSB.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 12 12 14 20

   * - Corner
     - gain_db
     - gain_swing_db
     - ugf_mhz
     - settle_ns
     - err_lsb
     - cm_error_mv
   * - ss_hot_low
     - 83.8
     - 75.6
     - 134
     - 55.8
     - 0.32
     - -7.6
   * - ff_hot_low
     - 85.1
     - 77.5
     - 112
     - 53.9
     - 0.24
     - -8.3
   * - ff_cold_high
     - 102.4
     - 90.7
     - 131
     - 47.0
     - 0.07
     - -6.5

The first three columns are from ota_ac, settle_ns from settling, and err_lsb and cm_error_mv from stage. Every
figure meets its locked limit (gain at least 80 dB, settling at most 90 ns, stage error at most 0.5 LSB) and the
project's gain_swing row (at least 74 dB). The common-mode error is the stage deck's, read at its first conversion
(-0.78 V in, -0.72 V of residue). The stage draws 1.81, 1.83 and 2.02 mW at the three corners.

Over-range (``benches/stage_overrange.spice``). The whole stage starts with the stage deck's earlier power-up
(1 us supply ramp, 12 warm-up cycles, clock and d_cosim logic) and then converts +1.0, -1.0, +0.28, -0.28, 0,
+1.0, -0.28, -1.0, +0.28 and 0 V. Each conversion is read at the stage deck's instants and prints its input,
code, residue, the error of (D x Vref + residue)/4 against the input in 12-bit LSB, and the output common mode
against vcm. The in-range points lie 20 mV from the nearest threshold and leave residues of +-0.32 V.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - residue at +-1.0 V
     - worst in-range error
     - common mode at +-1.0 V
     - common mode in range
   * - ss_hot_low
     - +-1.47 V
     - 0.10 LSB
     - -70 to -74 mV
     - +3 to +14 mV
   * - ff_hot_low
     - +-1.48 V
     - 0.06 LSB
     - -73 to -76 mV
     - +5 to +15 mV
   * - ff_cold_high
     - +-1.57 V
     - 0.01 LSB
     - +6 to +11 mV
     - -24 to -6 mV

At +-1.0 V the code is 6 or 0 and the amplifier clips the residue short of the ideal +-1.6 V. Every in-range
conversion, the ones right after an over-range included, rebuilds its input within the figures above before any
offset is removed, so nothing latches and nothing is carried into the next cycle. At 1.71 V the settled common
mode of a clipped conversion sits 70 to 76 mV below vcm, beyond the 50 mV that the deck flags, and it is back
within 16 mV at the next conversion. Within phi2 the common mode swings by up to 300 mV at an over-range
conversion and up to 142 mV at the in-range conversion after it, against 59 to 61 mV at -0.28 V after +0.28 V.
The common-mode error is not a locked row.

Trim sweep (``benches/trim_sweep.spice``). The core sits in the ota_ac fixture, held in phi2 with the same loads,
and one transient steps the trim pins code by code, 2 us a code, from the corner's code down to 0, up to 31 and
back. A DC operating point per code cannot show whether the core comes back from a latched state, so the state is
carried through the transient from one code to the next. The servo is proportional (the input difference is a
fifth of the output's distance from its target), because an integrating servo like the AC bench's cannot be both
stable and fast at 100 dB. Each code's gain is the change of the output difference, held at +0.1 V and then
-0.1 V, over the change of the input difference that holds it, and it is printed negative where the two move
apart, which marks a code at which the core alone would latch. The latch flag is set as in ota_ac, when the
output difference is more than 20 mV off its target or the common mode more than 50 mV off vcm. A servo at 1/5
still holds a core whose gain has turned negative, so at code 31 it is let go for 150 us with the input difference
at zero, to see whether the core runs to the rails, and then closed again for the way back.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 14 26

   * - Corner
     - at the code
     - at code 0
     - first negative code
     - at code 31
     - released at code 31
   * - ss_hot_low
     - 83.7 dB
     - 79.5 dB
     - none
     - 119.3 dB
     - -0.09 V, held
   * - ff_hot_low
     - 85.0 dB
     - 81.3 dB
     - 27
     - -88.0 dB
     - -0.69 V, running away
   * - ff_cold_high
     - 102.2 dB
     - 87.9 dB
     - 18
     - -80.3 dB
     - -1.15 V, at the rail

Every code gave the same gain on the way out and on the way back, to the printed resolution, and the gain turned
negative at the same code going up and coming down, so the sweep shows no hysteresis. Once the servo was closed
again, code 31 read the same gain as before the release (where the outputs had reached the rail at ff_cold_high),
so the core comes back from a latched state, and it was back at its first gain by the time the code returned to the
corner's. The released core at ff_hot_low was still moving away from zero after 150 us. It runs away more slowly
than at ff_cold_high because its negative gain is larger (-88.0 against -80.3 dB). At ss_hot_low no code turns the
gain negative and the released core stayed near where it was left. The latch flag never set while the servo was
closed. The gain at the corner's code agrees with ota_ac's within 0.25 dB (83.68 against 83.75 dB at ss_hot_low,
for example), the sweep's being a chord over +-0.1 V.

At ff_cold_high the edge is three codes above the chosen code, against the six codes of back-off at 27 C and 1.8 V,
and code 17 already reads 147 dB. That is the crossing's thinnest margin, and it is still met. At ss_hot_low codes 5
and below would miss 80 dB (79.5 dB at code 0). They are not used, but they show how little room that corner
leaves below its code.

Noise
-----

The noise bench integrates the amplify phase's .noise across the next stage's hold capacitors, where the
residue is sampled, and prints the figure at the amplifier's outputs beside it. At the outputs 30% of the noise
power lies above 300 MHz, which the next stage's switch and 0.6 pF filter off (first cut, ss_cold, 85 C: 138 uV
at the outputs, 88 uV across the hold capacitors, both referred to the input). The next stage's own kT/C is in
the figure, so it errs high.

The first cut's amplifier was 127 uV at tt with the input pair at a quarter of the noise power. The closed
loop's integrated noise goes as (1 + X)/(beta C_L), X being the load devices' share, so the second pass
raised the pair's gm/Id (X from 2.7 to 1.8) and bought load capacitance with current: a 0.7 pF differential MIM
at the outputs, and the tail from 300 to 540 uA so that the loop crossing stays near 20 MHz at ss_cold, 85 C.
The pair's wider gates raise the summing node's Cp from 43 to about 70 fF, which the sampled term pays for.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner, 85 C
     - sampled
     - amplifier
     - at the outputs
     - total
     - allowance for the amplifier
   * - tt
     - 94.6 uV
     - 67.6 uV
     - 65.3 uV
     - 116.3 uV
     - 89 uV
   * - ss_cold
     - 88.5 uV
     - 63.7 uV
     - 63.6 uV
     - 109.1 uV
     - 95 uV
   * - ff_hot
     - 101.6 uV
     - 72.2 uV
     - 68.8 uV
     - 124.6 uV
     - 81 uV

These are from the noise bench on the extracted core in the clean-clone CI run, after the low-Vt switches of the
section on the gain error at ss_cold went in (the other blocks as schematics). Before that change the totals
were 115.6, 106.0 and 124.6 uV. The shares of the output noise power are alike at the three corners:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - input pair
     - folding sources
     - sinks
     - cascodes
     - sampler
     - next stage
     - feedback, CMFB, shift
   * - tt
     - 34.2%
     - 18.4%
     - 18.9%
     - 7.3%
     - 6.7%
     - 13.9%
     - 0.5%
   * - ss_cold
     - 32.6%
     - 17.7%
     - 18.0%
     - 5.5%
     - 12.1%
     - 13.8%
     - 0.4%
   * - ff_hot
     - 34.8%
     - 18.7%
     - 19.3%
     - 8.7%
     - 4.5%
     - 13.6%
     - 0.5%

On the schematic, before the N cascodes were lengthened, the totals were 116.4, 106.3 and 125.7 uV.

Headroom hot at low supply
--------------------------

Hot at 1.71 V is where the P side runs out: the folding sources' drop and the cascodes' saturation voltage
both rise with temperature. The first cut held the folding sources 0.25 V below vdd and left the P cascode
13 mV of margin at 1.3 V out (ss, 85 C). The second pass takes 60 mV from the folding sources with a wider
triode device in the vbpc replica and gives the P cascodes L = 1.5. The output common mode stays at vcm, so
the followers' sinks keep their margin at 0.5 V out. Margins to saturation below are drain voltage less
saturation voltage at +0.8 V of differential output (outp at 1.3 V, outn at 0.5 V), from the ota_ac operating
point on the schematic, before the N cascodes were lengthened.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Point, 1.71 V
     - P cascode
     - folding source
     - N cascode
     - N sink
     - follower sink
   * - ss, 85 C
     - 93 mV
     - 31 mV
     - 139 mV
     - 85 mV
     - 70 mV
   * - ff, 85 C
     - 95 mV
     - 33 mV
     - 148 mV
     - 79 mV
     - 112 mV
   * - ss, 0 C
     - 142 mV
     - 26 mV
     - 204 mV
     - 83 mV
     - 24 mV
   * - tt, 0 C
     - 143 mV
     - 27 mV
     - 208 mV
     - 80 mV
     - 43 mV

The follower's sink is the tightest device cold: at ss, 0 C its drain sits at 80 mV for a saturation voltage of
56 mV, in weak inversion. The worst gain over the swing is 73.7 dB at ss_cold, 85 C, 1.71 V (ota_ac,
schematic), just short of the project's 74 dB row, against 68.4 dB in the first cut. Three changes were made
for it and are recorded above: the folding sources' drop (69.3 dB), L = 1.5 P cascodes (71.5 dB), and L = 2,
which reached 74.7 dB but latched at 0 C and 1.89 V. A fourth, the longer N cascodes, met it. On the extracted
core the worst gain over the swing was 75.56 dB and the worst gain at zero output 83.75 dB, both at ss_cold, 85 C,
1.71 V, and ugf_mhz ran from 109 to 161.6 (ota_ac, 27 points, extracted). In the clean-clone CI run, after the
low-Vt switches went in, they read 75.53 and 83.75 dB at the same point. The core's own sign-off
(``signoff run signoff/core.toml``) passes DRC, LVS, extraction and its gain row, and its planted layout short
is caught by LVS.

Gain over the swing, first cut against second pass (ota_ac, tt, schematic, before the N cascodes were
lengthened):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - first cut, 0 V
     - first cut, +-0.8 V
     - second pass, 0 V
     - second pass, +-0.8 V
   * - 27 C, 1.8 V
     - 94.3 dB
     - 81.2 dB
     - 91.2 dB
     - 82.6 dB
   * - 85 C, 1.71 V
     - 84.9 dB
     - 69.2 dB
     - 83.8 dB
     - 74.9 dB

At +-0.4 V the first cut gave 90.6 and 82.3 dB and the second pass 89.4 and 82.4 dB. The AC benches hold the
string's gate at the shift's reference, where the shift settles, so these compare the cores and not the two
ways of driving the gate. What the shift changes is that the string's overdrive no longer moves with the
outputs' common-mode error, which was up to 19 mV in the first cut.

Gate shift
----------

The string's one gate follows the outputs' common mode through two 100 fF capacitors that are charged to
vcm - tr in phi1 and hung between each output and tg in phi2. tr comes from the replica follower and the
saturated string device, so the string keeps about 0.49 V of overdrive whatever the outputs' common mode. The
AC benches hold tg at tr through 1 GH, and the transient decks preset tg to tr with .ic. The shift's settled
level sits 7 to 15 mV below tr (gate_shift row, gainerr, schematic), which is less than one trim code.

Trim window and the drift of R/Ro
---------------------------------

The string's resistance in unit devices is 28 + 2 (31 - code), so a code step is 2 units, 5% of R at the tt
edge. Ro cannot be read directly, but the latch edge can: the gain turns negative at the first code whose R
falls below Ro, so the edge's R tracks Ro, and its shift from one condition to another is the drift of R/Ro.
The edges below come from the trim rule's own search run at each supply and temperature (tt, schematic, the
rule's deck with its temperature and supply changed).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Temperature
     - 1.71 V
     - 1.8 V
     - 1.89 V
   * - 0 C
     - edge 26, R/Ro +5%
     - edge 24, -5%
     - edge 22, -13%
   * - 27 C
     - edge 28, +18%
     - edge 25 (reference)
     - edge 23, -9%
   * - 85 C
     - edge 30, +33%
     - edge 28, +18%
     - edge 25, 0%

R/Ro rises with temperature and falls with supply, and the two add up at 85 C and 1.71 V against 0 C and
1.89 V: a spread of 46%, against 55% in the first cut. The chosen tt code is 19 (R = 52 units, 6 codes of
back-off from the edge at 25), which keeps R 13% above Ro at 0 C and 1.89 V, where the gain is 99.3 dB. At
85 C and 1.71 V the same code leaves R 73% above Ro and the gain at 83.8 dB, the lowest of the nine points
(ota_ac, tt, schematic).

The 90 dB stretch does not hold at every point with one code a process: at 85 C and 1.71 V it needs R within
about 30% of Ro, and that code latches at 0 C and 1.89 V. Most of the spread is the supply's, through the P
cascodes' drain voltage, which moves one for one with vdd because the output common mode is held at vcm. A
steeper cascode (L = 2) makes it worse, as recorded above.

The edges and codes above are the schematic's before the N cascodes were lengthened. With the longer N cascodes
the rule, run on the extracted core, chose 17, 20 and 15 (tt, ss, ff), so the string is 56 units at tt.

Start-up
--------

Every transient bench but one presets cmc and the string's gate, so none of them shows how the stage comes up
from power-on. The start-up bench (``benches/startup.spice``) does. It holds the sampler, the core, the clock
generator and the bias with the selects at D = 0, the fixture of the gain-error deck, and ramps the supply,
references, vcm, clock, trim pins and bias current together from zero over 1 us. The operating point at time
zero is all zero, so every capacitor starts empty and nothing is preset. After the ramp it runs 16 conversions,
10 mV and 175 mV of input in turn (40 mV and 0.70 V of residue), and prints for each cycle the input, the
residue, the output common mode and the levels of tr, tg and cmc, read at the gain-error deck's instants.

``mdac/startup.py`` takes each input's settled residue and common mode as the mean of its conversions among the
last four cycles, since the CMFB's settled error is not zero and depends on the residue (about -4.5 mV at 0.70 V
and -0.4 mV at 40 mV at tt before the fix below). It prints ``startup_cycles``, the first cycle after the ramp
from which every conversion keeps its common mode within 5 mV and its residue within 0.5 LSB (0.78 mV at the
residue) of those values. A run that has not settled by its last four cycles reads 17. The project row
startup_cycles allows at most 10 at every corner.

We checked first that the fixture shows what the whole stage shows. A run of the whole stage (comparators, ladder
and logic in d_cosim, inputs of 10 mV at D = 0 and 775 mV at D = +3) from the same ramp, with the reference as
built, gave a common mode of +890, -82, -347 and -238 mV at its first four conversions against +890, -83, -346
and -238 mV in the fixture, and 11 cycles in both (tt, extracted core). The whole stage took 240 s of CPU
time for 5 us and the fixture 69 s for 4.2 us.

What holds start-up back
~~~~~~~~~~~~~~~~~~~~~~~~

The bench read 11 cycles at tt, 11 at ss_cold and 12 at ff_hot with the core as it was (extracted core),
above the row. The first guess was the gate shift's reference tr, a 0.42/3.5 diode fed by a PMOS source, which
the shift capacitors pump while the outputs' common mode is high, and the run does show that: tr reads
1.745 V at the first conversion against its settled 1.512 V at tt (1.875 against 1.558 V at ff_hot), and is
back within 3 mV by the third. It is not what sets the count, however. With tr held by an ideal source at its
settled level through 10 ohm, ramped with the supply (a trial deck, not kept), the count stayed at 11 at tt and
12 at ff_hot, and the common mode followed the same path within 10 mV at every conversion and within
5 mV from the third on.

What sets the count is the SC CMFB's speed. In the first amplify phase after the ramp the outputs run to the
rail together (+0.89 V of common mode at tt), with cmc at 0.45 V against its settled 0.72 V at the end of the
ramp. tg follows the outputs through the shift to about 2 V, which is the shift doing its job and not the
reference moving. The loop overcorrects to -0.35 V by the third cycle, and with 50 fF refresh capacitors it
keeps about 0.58 of its error from one cycle to the next, so it needs eight more cycles to come within 5 mV.
The residues are within 0.5 LSB from the fifth cycle on, so the common mode alone sets the count. An earlier
stage run in which cmc and tg were held until the ramp ended still sent the outputs to the rail (see the
section on benches), so the first excursion itself was not removed here, only the recovery from it.

Fix: refresh capacitors of 200 fF (10 x 10 um MIM) in place of 50 fF, in ``ip/cmfb.spice`` and in the drawn
core. The loop now keeps about 0.3 of its error a cycle. On the schematic the change gave 7 cycles at each
corner, and the extracted core gave the same. The first amplify phase still sends the outputs to the rail, but
the loop recovers from about -0.7 V by the sixth or seventh cycle. A stiffer reference was not built: it would
move the string's overdrive and so every trim code, for no gain in start-up. The core grew from 94.3 to 94.8 um
in width, and ``signoff run -j 1 signoff/core.toml`` passed (DRC, LVS, its gain row and both its faults).

Start-up figures (``signoff sim signoff/mdac.toml startup --corner C -j 1``, extracted core, the other blocks as
schematics). The settled common modes are those of the 0.70 V and the 40 mV residue.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 28 28

   * - Corner
     - cycles, 50 fF
     - cycles, 200 fF
     - settled common mode, 50 fF
     - settled common mode, 200 fF
   * - tt
     - 11
     - 7
     - -4.5 and -0.4 mV
     - -2.6 and -0.6 mV
   * - ss_cold
     - 11
     - 7
     - -3.9 and -0.1 mV
     - -2.1 and -0.4 mV
   * - ff_hot
     - 12
     - 7
     - -5.6 and -1.3 mV
     - -3.2 and -1.2 mV

Common mode at the first eight conversions after the ramp, in mV (same runs):

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Run
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - tt, 50 fF
     - +890
     - -83
     - -346
     - -238
     - -143
     - -82
     - -50
     - -26
   * - tt, 200 fF
     - +888
     - -696
     - -444
     - -192
     - -56
     - -15
     - -6
     - -2
   * - ff_hot, 50 fF
     - +901
     - -561
     - -399
     - -319
     - -195
     - -116
     - -70
     - -39
   * - ff_hot, 200 fF
     - +838
     - -741
     - -474
     - -237
     - -70
     - -19
     - -8
     - -2

The planted fault ``small_refresh_capacitors`` puts the refresh capacitors back at 50 fF in the schematic and
the drawing alike, so LVS still matches and only the start-up row sees it. A fault that restores the pumped
reference is not planted, because the reference was not changed and holding it stiff did not move the row.

Rows that the larger refresh capacitors can move, run one bench at one corner at a time after the change
(``signoff sim signoff/mdac.toml BENCH --corner C -j 2``, extracted core, other blocks as schematics), beside
the clean-clone CI run before it. The trim rule (``make trim``) chose 17, 20 and 15 again, so the table did not
change. Every row is met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 15 15 15 27

   * - Row (worst point of the corner)
     - tt
     - ss_cold
     - ff_hot
     - CI run before
   * - gain
     - 84.49 dB
     - 83.75 dB
     - 85.09 dB
     - 83.75 dB at ss_cold
   * - gain_swing
     - 76.59 dB
     - 75.53 dB
     - 77.49 dB
     - 75.53 dB at ss_cold
   * - phase_margin
     - 68.2 deg
     - 71.9 deg
     - 65.1 deg
     - 63.3 deg at ff_hot
   * - cm_phase_margin
     - 80.2 deg
     - 83.8 deg
     - 79.2 deg
     - 84.1 deg
   * - settling
     - 50.7 ns
     - 53.8 ns
     - 48.9 ns
     - 56.3, 55.4 and 56.5 ns (85 C)
   * - gain_error, mean and three sigma
     - +0.010% and 0.078%
     - -0.001% and 0.087%
     - +0.013% and 0.075%
     - +0.010% and 0.079%, -0.001% and 0.089%, +0.013% and 0.075%
   * - gain_error, worst
     - +0.088%
     - -0.088%
     - +0.087%
     - +0.089%, -0.090%, +0.088%
   * - gain_error_hot
     - -0.037%
     - -0.043%
     - -0.031%
     - -0.036%, -0.043%, -0.028%
   * - gate_shift
     - -10.0 mV
     - -7.9 mV
     - -12.1 mV
     - -11.9, -9.7 and -14.2 mV
   * - noise
     - 115.6 uV
     - 108.7 uV
     - 123.7 uV
     - 116.3, 109.1 and 124.6 uV
   * - psrr, 20 samples
     - 85.5 dB
     - 84.6 dB
     - 85.4 dB
     - 85.1 dB at ff_hot
   * - function (stage)
     - 0.184 LSB
     - 0.194 LSB
     - 0.162 LSB
     - 0.185 LSB at tt, 0.197 at ss_cold
   * - power (stage)
     - 1.91 mW
     - 1.77 mW
     - 2.07 mW
     - 1.91 mW at tt

The means of the gain error did not move by more than 0.001%. The common-mode loop's phase margin fell by
about 4 degrees and the differential one rose by about 2 degrees. The worst settling time of each corner fell by
1.6 to 7.6 ns, while tt at 0 C rose from 45.8 to 47.8 ns. The stage deck's first conversion, still preset,
now reads -2.8, -1.6 and -3.9 mV of common-mode error at tt, ss_cold and ff_hot, against -5.6, -4.5 and
-6.4 mV, so it is within the 5 mV aimed for at every corner.

CPU time of the start-up bench, user and sys of the whole ``signoff sim`` command at one corner (extraction of
the core included):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - startup, 200 fF
     - 75.7 s
     - 73.3 s
     - 73.3 s
   * - startup, 50 fF (also the fault's run)
     - 68.9 s
     - 72.5 s
     - 78.2 s

The row and its fault add about 7.5 CPU-minutes to CI.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first cut of the start-up deck, the whole stage over 5 us, printed its twentieth cycle with the
       nineteenth's values, and signoff voided the run.
     - The twentieth cycle's phi2 ends after 5 us, so its measure found nothing and kept its old value.
     - The deck stops 20 ns after the last phi2 that it reads.
   * - The start-up took 11 to 12 cycles, against the 10 of the row.
     - The SC CMFB's 50 fF refresh capacitors, not the gate shift's reference (see above).
     - Refresh capacitors of 200 fF, which give 7 cycles at every corner.

Drawn comparator and ladder
---------------------------

Both blocks are drawn by short klayout.db scripts on the core's primitives (``layout/comparator.py`` and
``layout/ladder.py``), and every bench that holds them simulates their extracted netlists (capacitance only), in
the stage's configuration and in the crossings. Each is signed off on its own by ``signoff/comparator.toml`` and
``signoff/ladder.toml``: KLayout and Magic DRC, LVS, and one row at every corner (the six comparators' decisions
at 5 mV, and the ladder's current).

The comparator is drawn as two mirrored halves about its centre line, one row for each group of devices: the
output latch's nfets and pfets, the resets, the cross-coupled pfets and nfets, the input pairs, and the kickback
dummies with the tail. The drivers of the kickback net and the tail's reset sit in a last row, so that the nets
which swing at the strobe pass nowhere near the latch. The two input pairs share one diffusion, and their drains
alternate left, right, left, right, with a shorted dummy at each end. Each input device is two fingers of 1.5 um,
written so in the schematic too. A net with devices in both halves (the latch's gates, the drains and the inputs)
takes a second name in the far half, so every strap stays in its own half and is the exact mirror of its
partner's. A short met4 bridge joins the two names. The latch's four nodes get the trunks nearest the centre,
which keeps their straps short.

The ladder's sixteen res_high_po_0p69 segments (l = 8 um) stand side by side at a pitch of 1.17 um, with a
dummy segment tied to vss at each end and a substrate ring around them. The series connection alternates
between the top and the bottom heads, so vrefn and vrefp leave at the bottom of the two end segments and the six
taps all leave at the top, at places mirrored about the centre. Each tap climbs on met2 to its own met3 track
and runs out to its decoupling capacitor. The capacitors stand in a row above the ladder on one vss bottom plate,
r1 to r6 from left to right, and the outer taps take the lower tracks, so no track crosses another tap.

The substrate ring's psdm reaches 125 nm beyond the tap on both of its edges, as the kit's enclosure rule asks, and
takes this margin from the primitives (``IMPLANT``) like every guard ring of the other blocks. The sign-off's DRC
does not see this rule, because the kit's KLayout deck runs its front-end rules only with ``FEOL`` set, so the
margin is held by the shared constant. We checked it with a copy of that deck with ``FEOL`` on, which reports no
psdm enclosure error on the ladder.

Matching in the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator's thresholds are very sensitive to the capacitance of its four internal nodes. On the schematic,
1 fF more on left moved the +0.5 V threshold by 57 mV and 1 fF on outl by 39 mV (comparator_offset, tt, no
mismatch). So a layout that looks symmetric is not enough, and the two halves have to be exact mirrors in their
wiring too. Note that a capacitance-only extraction shows no gradient, so the drains alternate for the chip's
sake, while the mirrored wiring is what the simulations see.

The first drawing missed the comparator_decisions row. Each attempt below was judged by the +0.5 V threshold's
offset without mismatch (comparator_offset, tt, extracted), where the schematic reads -1.2 mV (-1.8 mV with
the input devices split in two fingers), and by comparator_tb.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Drawing
     - Result
     - Cause
   * - Input pairs common-centroid, one trunk each for the strobe, the tail and the kickback net, the kickback
       drivers in the middle of the output latch's rows
     - 3 wrong decisions at tt (comparator_tb)
     - Partner straps that overlap take two tracks, one nearer the diffusion than the other, and the strobe
       and kickback nets ran beside one output only.
   * - The kickback drivers in a row of their own at the bottom, two trunks for each net that both halves use
     - -50.2 mV, left 9.8 fF against right 10.5 fF and outl 15.7 against outr 15.3 fF of wiring
     - Two-track partner straps.
   * - li plates that brought each pair's totals within 0.08 fF
     - -25.8 mV
     - Equal totals are not enough, as the couplings to switching nets still differ.
   * - Every strap confined to its half, with bridged names, bridges beside the far-half straps
     - -27.8 mV
     - The input bridges crossed the drains' straps.
   * - The same, with the bridges at the top and bottom edges
     - -35.4 mV
     - The longer trunks ran beside each other, and the inputs coupled 4 to 7 fF to the drains.
   * - Bridged names for the latch nodes only, bridges beside their straps
     - -11.4 mV
     - With every coupling made symmetric by hand in the netlist the figure was -12.4 mV, and without the
       latch nodes' wiring -0.6 mV, so the rest came from the added load and not from an imbalance. The
       heavier nodes let the kick on the ladder taps act for longer: with the taps held by 1 nF the same
       netlist read +10.6 mV, and the schematic +16.7 mV.
   * - Kickback dummies of 4 and 5 um in place of 3 um
     - -12.4 and -12.9 mV
     - Not the kickback dummies' charge.
   * - Latch nodes' trunks nearest the centre
     - -9.2 mV, wiring of 9.3 fF (left, right) and 11.5 fF (outl, outr), each pair equal within 0.01 fF
     - The load, as above (-11.5 mV with every coupling made symmetric).
   * - Tap capacitors of 1.5 pF (27 um) in place of 1 pF
     - -1.5 mV, but 2 wrong decisions at the -0.5 V and -0.3 V thresholds at tt
     - A remaining imbalance of about +2 mV in the input gates' wiring, which adds at one sign of threshold
       and subtracts at the other.
   * - Bridged names for the input gates too, and tap capacitors of 2 pF (31 um)
     - every decision right at the three corners (comparator_tb), worst offset of 20 samples 25.9 mV
     - Kept.

The tap capacitors are part of the ladder, so the fix costs the ladder area (201 x 57 um) and nothing in the
comparator. A stronger tail (W = 8), a wider latch (W = 3) and an output NAND of twice the width were tried
for speed only. The tail and the latch moved the 5 mV delay at ss_cold from 2.37 ns to 2.0 and 2.13 ns (ladder
schematic), the NAND from 2.44 to 2.37 ns (ladder drawn), and the wider tail lost one decision. A tail of
W = 6 with the latch at W = 3 gave 2.04 ns with every decision right (ss_cold, ladder drawn), still short of the
budget below, so none was kept. Most of the delay is the wiring of the latch's nodes, and only a tighter drawing
of the comparator will win it back.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

Before: the schematics of the comparator (one finger of 3 um per input device) and of the ladder (1 pF taps).
After: the extracted comparator and ladder, with 2 pF taps, and 10 fF of estimated load on each decision route
of the stage. Both sets come from ``signoff sim signoff/mdac.toml BENCH --corner CORNER``, one bench and corner at a
time (comparator_offset and settling with ``-j 2``), but for the settling figure marked CI, which is the last
clean-clone CI run's worst. The core is extracted in both. The clkgen_tb figures after drawing are with its
strobe load raised to 200 fF, those before with 60 fF.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - Decisions at 5 mV (comparator_tb)
     - all right
     - all right
     - all right
     - all right
     - all right
     - all right
   * - Strobe to q at 5 mV, ns
     - 0.55
     - 1.39
     - 0.76
     - 2.44
     - 0.43
     - 1.08
   * - Kick on the middle tap, mV
     - 5.7
     - 4.8
     - 4.8
     - 4.3
     - 6.8
     - 5.3
   * - Power of one comparator, uW
     - 1.22
     - 3.30
     - 1.12
     - 3.07
     - 1.79
     - 4.00
   * - Worst offset of 20 samples, mV (row: +-40)
     - 30.9
     - 22.9
     - 37.2
     - 24.6
     - 30.1
     - -25.9
   * - Offset sigma of 20 samples, mV
     - 14.4
     - 11.0
     - 14.1
     - 11.1
     - 14.1
     - 10.8
   * - Ladder current, uA (row: at most 20)
     - 11.64
     - 11.64
     - 10.52
     - 10.52
     - 13.01
     - 13.01
   * - Stage error over the ramp, LSB (row: at most 0.5)
     - 0.185
     - 0.185
     - 0.197
     - 0.197
     - 0.162
     - 0.162
   * - Stage power, mW (row: at most 4 at tt)
     - 1.908
     - 1.923
     - 1.771
     - 1.785
     - 2.068
     - 2.084
   * - Settling, worst of 0 and 85 C, ns (row: at most 90)
     - 
     - 56.25
     - 
     - 55.40
     - 56.5 (CI)
     - 56.48
   * - Strobe after the sampling instant, ns (row: at least 0.5, clkgen_tb)
     - 1.04
     - 1.08
     - 1.31
     - 1.35
     - 0.90
     - 0.92
   * - Non-overlap phi2 to phi1, ns (row: at least 0.2, clkgen_tb)
     - 0.59
     - 0.59
     - 0.76
     - 0.77
     - 0.51
     - 0.49

The model and linearity benches read the block runs at tt. After drawing they give a model agreement of
0.130 mV (row: at most 1 mV), an SNDR of 70.25 dB (stretch row: at least 68 dB) and a DNL of 0.137 LSB (row:
+-0.5 LSB), against 0.128 mV, 70.2 dB and 0.137 LSB in the last clean-clone CI run, which had the schematics.

The offset samples after drawing are a new draw, as the extracted devices are new instances, so the lower sigma
is partly luck. The stage's sixteen codes are the same before and after at every corner, and no residue moved by
more than 7 uV.

The decision now takes longer than the timing budget plans for. The logic's SDC wants the decisions stable 1 ns
before latch, but at 5 mV of overdrive q settles 1.39 ns after the strobe at tt, 2.44 ns at ss_cold and 1.08 ns
at ff_hot (comparator_tb). The extra time is the wiring of the four latch nodes, which is heavier than the
devices'. Each drawn comparator also loads the strobe with about 20 fF of wiring, so clkgen_tb's estimate of
the strobe's load went from 60 to 200 fF. Latch then follows the strobe by 1.71 ns at tt, 2.12 ns at ss_cold
and 1.52 ns at ff_hot (clkgen_tb, 1.80, 2.24 and 1.60 ns with 60 fF), which leaves a 5 mV decision 0.32 ns
ahead of latch at tt, 0.44 ns at ff_hot and 0.32 ns behind it at ss_cold. An input that close to a threshold
may therefore reach the logic with the previous cycle's decision. Either decision is then within the 2.5-bit
code's redundancy, but the late window eats into the 100 mV of threshold error that the code tolerates (a few
tens of mV at ss_cold, an estimate from the 5 mV delay and not a run). The stage's sixteen conversions are not
near enough to a threshold to show it.

CPU time
~~~~~~~~

User plus sys time of ``/usr/bin/time`` around each command on this machine, with other work running beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - tt
     - ss_cold
     - ff_hot
     - all
   * - ``signoff run -j 1 signoff/ladder.toml`` (DRC, LVS, extraction, ladder_tb)
     - 
     - 
     - 
     - 12 s
   * - ``signoff run -j 1 signoff/comparator.toml`` (DRC, LVS and extraction of the comparator and the
       ladder, comparator_tb, and its fault's comparator_tb at every corner)
     - 
     - 
     - 
     - 551 s (the decision runs 277 s and the fault 273 s of wall time)
   * - comparator_tb, before / after
     - 56 / 94 s
     - 55 / 94 s
     - 59 / 93 s
     - 
   * - comparator_offset, 20 samples, before / after
     - 66 / 97 s
     - 70 / 103 s
     - 66 / 95 s
     - 
   * - ladder_tb, before / after
     - 1.2 / 6.4 s
     - 1.2 / 6.3 s
     - 1.3 / 6.3 s
     - 
   * - stage, before / after
     - 178 / 195 s
     - 169 / 202 s
     - 171 / 188 s
     - 
   * - settling, after (0 and 85 C)
     - 111 s
     - 109 s
     - 109 s
     - 
   * - model, after (block runs and the transistor ramp)
     - 337 s
     - 
     - 
     - 
   * - linearity, after
     - 115 s
     - 
     - 
     - 

Drawn sampler
-------------

``layout/sampler.py`` draws the sampler on the shared primitives, and ``signoff/sampler.toml`` signs it off on its
own: DRC (KLayout and Magic), LVS, extraction and the break-before-make row on ``benches/sampler_bbm.spice``, a
deck of the sampler alone with its phases from the bench. The stage's configuration lists its layout, so every
bench that holds the sampler simulates the extracted netlist, and its schematic has lost its wire-load estimates.

**Array.** The eight units sit in one row, left to right P0 N2 N1 P3 N3 P1 P2 N0, so both sides share a centroid
and the N side is the P side mirrored about the centre. A ring of 22 dummy units surrounds the row: a full row
above, a full row below and one at each end, with both plates on vss. The flip-around units P3 and N3 sit next
to each other in the middle. Every P unit's top plate leaves through a via4 on a met4 tab beside its centre,
then a met5 lead crosses the channel above the row, turns to the nearest column gap and runs up between two
dummies to the topp bar. Every N unit does the same downwards to the topn bar. All eight leads have the same
shape and length (about 23 um of met5). The bars are met4, 0.5 um wide, because a narrow bar has less fringe to
the substrate than a 1.6 um met5 one. They run to the block's right edge, where each turns towards the middle
and drops to its top-plate switch on the way to its pin.

**Shielding.** The top-plate wiring never runs beside a bottom-plate net. Each bottom plate leaves through a
met3 stub under its unit's centre and a met2 neck that runs straight down under the dummy below, so the dummy's
grounded met3 lies between the neck and everything above it. Where the topn bar crosses the necks, each dummy
of the lower row carries a strip of its grounded met3 across the bar, over the neck. The upper row has the same
strips, so both bars see the same crossings. Below the array the necks become met3 trunks into the switch rows.
No met3 lies under a lead where it passes between two dummies: the dummies are joined by rails beyond the bars.

**Switches and drivers.** The tracking, DAC, flip-around and reset switches are two rows under the array, the
N side's devices the mirror of the P side's, each unit's switches under its own trunk. The three break-before-make
drivers sit in a pair of rows below them. The two top-plate switches are rows of their own at the right of the
array, the topn row the topp row mirrored about the unit row's centre, so that each summing node passes its own
switch exactly as the other does.

Floor plan
~~~~~~~~~~

The core's summing-node pins (the input pair's inn and inp trunks) lie in the middle of the core, 46 um from its
left edge and 164 um below its top, and its outputs' nearest trunks lie 30 um (outp) and 51 um (outn) from that
edge. No edge of the core carries them, and the core keeps its drawing, so the pins of the two blocks
cannot meet at abutment. The sampler abuts the core's left edge instead, with its summing-node pins at that edge
4.8 um apart and centred on the core's input pair, and its output straps running out to the same edge. The
sampler (185.2 x 145.2 um) then spans the core's height from 132 to 277 um below its top. What remains between
the cells are four straight routes over the core on met4, which no extraction holds:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Route
     - Length
     - Estimate in ``ip/routes.spice``
   * - topp to inn
     - 46 um, 0.5 um wide
     - 4.0 fF to the core's supply and bias nets, 0.9 fF to topn, 0.21 fF to outp
   * - topn to inp
     - 48 um, 0.5 um wide
     - 3.7 fF to supply and bias, 0.21 fF to outp
   * - outp
     - 30 um, 0.4 um wide
     - 1.9 fF to ground, 1.5 fF to outn
   * - outn
     - 51 um, 0.4 um wide
     - 4.3 fF to ground

The figures are Magic's for those routes drawn over the core's layout (a scratch GDS, not committed). They sit in
``ip/routes.spice``, which ``ip/mdac.spice`` and the benches that wire the sampler and core themselves (the
amplify-phase fixture, gainerr and the noise bench's second stage) instantiate. Both summing-node routes cross
the core's outp trunks, and topp's coupling to outp adds to the P side's feedback capacitance while topn's
takes the same from the N side, so to first order they cancel in the differential gain.

Parasitics read from the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff extract signoff/sampler.toml sampler`` of the final drawing:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Coupling
     - topp
     - topn
   * - to its own output, to the other output
     - none extracted
     - none extracted
   * - to the other side's bottom plates, in all
     - 0.015 fF
     - 0.094 fF (bp3 0.043, bp2 0.030, bp1 0.019)
   * - to vrefp, vrefn, the DAC drivers' gates
     - none extracted
     - none extracted
   * - to the other summing node
     - 1.12 fF
     - 1.12 fF
   * - to phi1eb, vdd, vcm
     - 0.387, 1.513, 1.178 fF
     - 0.387, 1.519, 1.184 fF
   * - top-plate wiring to ground (leads, bar, vertical, switch strap)
     - 25.5 fF
     - 25.5 fF
   * - the same with the route over the core
     - 29.5 fF
     - 29.2 fF

The wiring figure comes from a Magic extraction of the drawing with the plates' via4s cut, so that the wiring
is a net of its own. Each side stays under the 30 fF budget only with the narrow met4 bars (see the failures
below). With 0.03 fF of top-to-output coupling worth 0.01% of gain, the array's own coupling to the outputs is
nil, and the routes' 0.21 fF a side cancel between the sides as above. topn's 0.094 fF to the P side's bottom
plates has no counterpart on topp: the N leads pass down through the lower dummy row 8 um from the P units'
necks, which are open to them in the channel under the units. At 0.094 fF of 1200 fF it is worth well under
0.01% of gain, and it was left.

Magic also puts 12.9 fF between each unit's top and bottom plate beside the MIM device, about 84 aF/um2 of met4
over met3 inside the capm, which the capm itself shields in silicon. The core's MIM capacitors carry the same
(36.6 fF beside its 18.7 um load), so every extracted MIM is about 4% larger than drawn. Ratios hold, but the
sampled-charge noise read from the extracted stage is probably about 2% optimistic.

Summing node and gain error, before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before is the committed stage with the sampler a schematic (extracted core), after is the final drawing with
the sampler extracted and the routes' estimates in place. C and Cp are the noise bench's, at 85 C, from the
corner's own netlist; noise is its row. The gain error is the gainerr bench over its 20 fixed-seed samples (mean,
and the row's mean minus and plus three sigma) and its run without mismatch (nominal). Every figure comes from
``signoff sim signoff/mdac.toml BENCH --corner CORNER -j 1``.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 10 10 14 22 10

   * - Corner
     - Netlist
     - C (pF)
     - Cp (fF)
     - Noise (uV)
     - Mean (%)
     - Row (%)
     - Nominal (%)
   * - tt
     - before
     - 1.197
     - 100.4
     - 116.31
     - +0.0102
     - -0.0689 to +0.0894
     - +0.0134
   * - tt
     - after
     - 1.249
     - 137.0
     - 114.93
     - +0.0249
     - -0.0348 to +0.0847
     - +0.0134
   * - ss_cold
     - before
     - 1.356
     - 100.6
     - 109.05
     - -0.0007
     - -0.0899 to +0.0885
     - +0.0078
   * - ss_cold
     - after
     - 1.407
     - 137.6
     - 108.00
     - +0.0162
     - -0.0552 to +0.0875
     - +0.0078
   * - ff_hot
     - before
     - 1.049
     - 100.5
     - 124.64
     - +0.0129
     - -0.0625 to +0.0884
     - +0.0147
   * - ff_hot
     - after
     - 1.101
     - 136.9
     - 122.88
     - +0.0268
     - -0.0308 to +0.0844
     - +0.0147

Cp grows by 37 fF: 25.5 fF of top-plate wiring and 3.9 fF over the core a side, the two summing nodes' 2 fF to
each other, and the top-plate switch's junction and the plates' own fringe, less the 5 fF wire-load estimate
that the schematic carried. C grows by 4%, which is Magic's extra plate capacitance noted above, so the noise
falls a little in these runs. A real 37 fF at ff_hot raises the sampled term by about 1.6%.

The drawn array first moved the nominal gain error up by 0.0041% at tt and ff_hot and 0.0038% at ss_cold (flip-
around units still 12 x 12.165 um). The flip-around units are now 12.08 x 12.085 um: the same perimeter, 0.0047%
more area, about 0.0035% less gain, a step that one grid step of l (0.031%) cannot make. That put the nominal
back on the schematic's figure at all three corners, to the digit.

The ±0.003% window for the mean is out of reach with one geometry for the flip-around unit. Without mismatch
the corners already lie 0.007% apart (ss_cold +0.0078%, ff_hot +0.0147%), and the figure is the worse of two
slopes, the small-signal one 0.009 to 0.014% above the full-range one, so no shift brings every corner within
0.003%. The best one would lower the gain by about 0.004% and leave about ±0.011%, at the cost of the ss_cold
row's lower bound. The mean over the 20 samples also moves with the netlist: between the first drawing and
the last the nominal moved by -0.0044% while the sample mean at ff_hot moved by +0.011% and sigma fell from
0.026 to 0.019%. Sample by sample the values are unrelated between the two netlists, so the draws seem to follow
the order of the devices in the extracted netlist, which every change of the drawing reshuffles. The mean of
20 samples then carries a spread of about 0.005% of its own, more than the window, and the trim was set on the
nominal, not on one draw. Every corner's row is met, with 0.012 to 0.016% to spare.

We then tried to centre the nominal on zero across the corners: flip-around units of 11.88 x 12.29 um, the
units' own perimeter and 0.013% more area than 12.08 x 12.085 um. The nominal fell by 0.009% at ff_hot
(+0.0056%), to -0.0053% at tt and to -0.0169% at ss_cold, where the full-range slope now sets the figure. With
the new draw the ss_cold row read -0.108% (mean -0.016%, 3 sigma 0.093%) and missed, while tt read -0.089% and
ff_hot -0.082% (``signoff sim signoff/mdac.toml gainerr --corner CORNER -j 2``, every block but bias and clkgen
extracted). So the flip-around units stay at 12.08 x 12.085 um, and the mean stays outside the +-0.003% window:
+0.025% at tt, +0.016% at ss_cold and +0.027% at ff_hot in the draw of the runs above.

Rows with the sampler drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench that holds the sampler, run once per corner on the final drawing (``signoff sim signoff/mdac.toml
BENCH --corner CORNER -j 1``, extracted sampler and core), against the committed stage's clean-clone CI run:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Worst, before
     - Worst, after
     - Where, after
   * - gain error, mean ± 3 sigma (limit ±0.1%)
     - -0.090%
     - +0.0875%
     - ss_cold
   * - gain error hot at low supply (±0.1%)
     - -0.043%
     - -0.0436%
     - ss_cold
   * - gate shift (±16 mV)
     - -14.2 mV
     - -14.8 mV
     - ff_hot
   * - noise at 85 C (130 uV)
     - 124.6 uV
     - 122.9 uV
     - ff_hot
   * - settling (90 ns)
     - 56.5 ns
     - 55.6 ns
     - ff_hot, 85 C
   * - stage error, every corner (0.5 LSB)
     - 0.197 LSB
     - 0.191 LSB
     - ss_cold
   * - power at tt (4 mW)
     - 1.91 mW
     - 1.91 mW
     - tt
   * - PSRR at 1 MHz, 20 samples (45 dB)
     - 85.1 dB
     - 83.3 dB
     - ff_hot, sample 1
   * - phase margin (55 deg)
     - 63.3 deg
     - 63.3 deg
     - ff_hot, 0 C
   * - common-mode phase margin (45 deg)
     - 84.1 deg
     - 84.1 deg
     - ff_hot, 85 C
   * - DAC break-before-make
     - met
     - met
     - every corner
   * - DNL of the model (0.5 LSB)
     - 0.137 LSB
     - 0.137 LSB
     - tt
   * - model against transistors, tt (1 mV)
     - 0.128 mV
     - 0.161 mV
     - tt
   * - SNDR of the model, stretch (68 dB)
     - 70.2 dB
     - 70.3 dB
     - tt
   * - open-loop gain after trim (80 dB)
     - 83.75 dB
     - 83.75 dB
     - ss_cold, 85 C, 1.71 V
   * - gain over the swing (74 dB)
     - 75.53 dB
     - 75.53 dB
     - ss_cold, 85 C, 1.71 V

CPU time of the runs above (user plus sys, one thread, seconds a run):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - gainerr (22 runs), before
     - 528
     - 528
     - 525
   * - gainerr (22 runs), after
     - 663
     - 676
     - 603
   * - noise, after
     - 25
     - 26
     - 14
   * - psrr (20 samples), after
     - 60
     - 58
     - 55
   * - settling (two temperatures), after
     - 98
     - 90
     - 96
   * - stage, after
     - 202
     - 194
     - 182
   * - stability, after
     - 11
     - 11
     - 11
   * - ota_ac (27 points), after
     - 91
     - 98
     - 93
   * - sampler_tb, after
     - 11
     - 11
     - 11
   * - ``signoff run -j 1 signoff/sampler.toml`` (DRC, LVS, extraction, sampler_bbm at three corners)
     - 28 to 34 in all (two runs)
     -
     -
   * - linearity (command), after
     - 94
     -
     -
   * - model (command, two block runs at a time), after
     - 279
     -
     -

The gain-error runs grew by 15 to 28%: the extracted sampler holds 230 transistors and some 1,000 capacitors
where the schematic held 8 capacitors and its switches. The machine was shared with other runs, so part of the
spread is its own.

Failures met
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Magic DRC: "MiM cap contact width < 0.32um" at every unit.
     - A via4 over the capm's via3 field, which Magic reads as a malformed capm contact.
     - The via4 stands on a met4 tab just beyond the capm.
   * - The first drawing put 75 fF a side on the summing node.
     - A grounded met4 sheet under all the met5 top-plate wiring: 68 aF/um2 and 83 aF/um of fringe from met5
       to met4.
     - Shields only where the wiring crosses a bottom-plate net: the dummies' met3 strips over the necks.
   * - Narrower column gaps (2 um) raised the wiring from 27 to 32 fF.
     - The leads ran 0.2 um from the dummies' plates.
     - 4.6 um gaps.
   * - The wiring (26.5 fF) and the route over the core (3.9 fF) came to 30.4 fF a side, over the 30 fF budget.
     - 1.6 um met5 bars, whose fringe to the substrate is most of their capacitance.
     - 0.5 um met4 bars joined to the leads by a via4: 25.5 fF, and 29.5 fF with the route.
   * - topp coupled 0.39 fF to phi1eb and topn 0.21 fF; PSRR fell to 71.3 dB at ff_hot.
     - The topn switch row was the topp row shifted, not mirrored, and the switch rows' trunks crossed only the
       upper bar.
     - The topn row mirrored about the unit row's centre and every such trunk run across both bars: 0.387 fF
       each, PSRR 83.3 dB.
   * - The sampler's own configuration failed its row: "clkgen has no layout yet".
     - sampler_tb takes the phases from the clock generator, which is not drawn, and a drawn block's row must
       hold that block alone.
     - ``benches/sampler_bbm.spice``: the sampler alone, the phases from the bench through 50 ohm with 0.2 ns
       edges, the same break-before-make checks.
   * - The large DAC unit fault would have stopped failing the DNL row.
     - Its patch changed the schematic only, and the stage now simulates the drawing.
     - The patch draws the unit 1.1 times larger too, so LVS still matches. On a patched copy the linearity
       bench read 1.02 LSB at tt and missed the row, as it should.
   * - The model and linearity benches stopped at their settling run: no ``benches/routes.spice``.
     - The model inlines ``ip/mdac.spice`` into a deck under ``benches/`` and pointed its relative include there.
     - ``mdac/model.py`` points the top level's own includes at ``ip/``, with a test.
   * - The nominal gain error rose by about 0.004% at every corner.
     - The drawn array's parasitics.
     - Flip-around units of 12.08 x 12.085 um (see above).

Left as it is: topn's 0.094 fF to the P side's bottom plates, and the asymmetric sample mean that the draws
give, both above.
