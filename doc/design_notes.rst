Design notes
============

These notes keep each design failure met while building the stage, with its cause and the fix that went in.
Figures name the run that made them. All of them come from schematics (no layout is drawn yet).

Amplifier core
--------------

The core is a folded cascode with an NMOS low-Vt input pair, PMOS folding sources and cascodes, and NMOS
cascodes and sinks. The cross-coupled feedback pair is a pair of low-Vt source followers, each with its own
small sink, and the trim string sits between their sources. Each follower is split into eight units: two feed
the opposite folding node and six dump into vdd. The fed-back current is then a quarter of the string's
current, so R can be four times smaller for the same Ro. Because the string's time constant grows with R
squared, this is what keeps it near 0.3 us.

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
     - A back-off of 6 codes. The gain at 85 C is unmet, see the trim window below.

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
