Design notes
============

These notes keep each design failure met while building the stage, with its cause and the fix that went in.
Figures name the run that made them. All of them come from schematics (no layout is drawn yet).

Amplifier core
--------------

The core is a folded cascode with an NMOS low-Vt input pair, PMOS folding sources and cascodes, and NMOS
cascodes and sinks. The cross-coupled feedback pair is a pair of low-Vt source followers, each with its own
weak-inversion sink, and the trim string sits between their sources. Each follower is split into eight units:
one feeds the opposite folding node and seven dump into vdd. The fed-back current is then an eighth of the
string's current, so R can be eight times smaller for the same Ro. Because the string's time constant grows
with R squared, this is what keeps it near 0.2 us (1.3 Mohm and about 150 fF of channel, an estimate).

The feedback pair cancels the output conductance at one output level only, so the gain over the swing is set by
how little the cascodes' conductance moves with the output. The folding sources run at about 0.14 V of
saturation voltage and are held 0.25 V below vdd by a replica of the cascode in the bias, which leaves the rest
of the headroom to the cascodes at every supply and process. Over the swing the gain at tt, 27 C, 1.8 V is
94.3, 93.3, 90.6, 86.7 and 81.2 dB at 0, 0.2, 0.4, 0.6 and 0.8 V of differential output (ota_ac, schematic).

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
   * - At ss_cold the first decision after the operating point was lost with a tail of W = 4.
     - Not explained. W = 2 failed at ff_hot.
     - W = 4 kept. The block deck discards its first cycle, and the stage spends 12 cycles before it measures.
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

Runs outside CI
---------------

DAC select timing (``make once``, deck ``benches/dac_timing.spice``, tt, schematic). The whole stage ran eight
conversions with the input alternating between +0.75 V and -0.75 V, so every select changed between D = +3 and
D = -3 at each latch edge. No unit ever had two of its three channels conducting (``channels_together = 0``), and
in no cycle did the channel of the previous code rise above 0.3 V on its gate (``old_code_pulses = 0``, largest
stray 2.5 mV). This run was made at tt only.

Noise
-----

The noise row is not met: 157 uV at tt and 165 uV at ss_cold, both at 85 C (noise bench, schematic). The
sampled term is 87 to 99 uV, inside its budget, because the summing node carries only 43 fF beside the
capacitors. The amplifier's share is 127 uV at tt against its 65 uV budget. Its .noise contributions at tt,
85 C, as shares of the integrated output noise power, are the input pair 27%, the folding sources 20%, the fixed
sinks 15%, the N cascodes 11%, the control sinks 10%, the P cascodes 7% and the next stage's switches and the
sampler about 5%. Flicker noise is about 3% of the total. The folding sources' gm (2.2 mS) is above the input
pair's (1.48 mS), so they and the sinks add more than the pair itself. Halving their gm costs headroom that the
gain over the swing now depends on, so the fix is a change of the amplifier's sizing plan rather than a tweak.

Trim window and the drift of R/Ro
---------------------------------

The string's resistance in unit devices is 24 + 2 (31 - code), so each code step is 2 units, about 3.7% of R at
the tt edge. Ro cannot be read directly, but the latch edge can: the gain turns negative at the first code whose
R falls below Ro, so the edge's R tracks Ro, and its shift from one condition to another is the drift of R/Ro.
The edges below come from the trim rule's own search run at each supply and temperature (tt, schematic, the
rule's deck with its temperature and supply changed, ``build/scratch/drift``).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Temperature
     - 1.71 V
     - 1.8 V
     - 1.89 V
   * - 0 C
     - edge 16, R/Ro 0%
     - edge 14, -7%
     - edge 12, -13%
   * - 27 C
     - edge 18, +8%
     - edge 16 (reference)
     - edge 13, -10%
   * - 85 C
     - edge 23, +35%
     - edge 20, +17%
     - edge 18, +8%

R/Ro rises with temperature and falls with supply, and the two add up at 85 C and 1.71 V against 0 C and
1.89 V: a spread of 55% in R/Ro. The chosen tt code is 10 (R = 66 units, 6 codes of back-off from the edge at
16), which keeps R above Ro at 0 C and 1.89 V, where the gain is 107.6 dB and still positive. At 85 C and 1.71 V
the same code leaves R 65% above Ro and the gain at 84.9 dB, the lowest of the nine points (ota_ac, tt).

This answers the plan's first risk. The 80 dB row holds at all nine points of every corner (84.2 dB or more,
ota_ac, schematic). The 90 dB target at every point does not look reachable with this bias and one code per
process: at 85 C and 1.71 V it needs R within about 46% of Ro, which means a code of 14 or more, and that code
latches at 0 C and 1.89 V. The plain cascode's gain now spans 82 to 91 dB over the nine points, so the window
would close only if the bias made Ro follow the string's drift over temperature and supply, which it does not
yet do. The mobility of the string and of the cascodes is the term that the replica gate bias does not cancel.
