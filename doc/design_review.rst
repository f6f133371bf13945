Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked
concrete cases through it by reading and calculation, and each fault below comes with its failing case. A second
reading of the plan later added R1 to R3. The table keeps the fix now in the design and the run or test that
covers it. "Open" means the run that would show the fault gone has not been made yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - The charge frozen when the top plates open has variance kT(C + Cp). With Cp = 0.3 pF the sampled term is
       110 uV at ff_hot (cap low, 263 fF units), and the total passes 130 uV. A bench that adds 2kT/C for a fixed
       1.2 pF would print 124 uV and pass.
     - serious
     - Cp of at most 0.1 pF, 65 uV for the amplifier, and the noise bench measures C and Cp in the corner's own
       netlist.
     - noise bench (prints both terms); ``tests/test_noise_sum.py`` (1.05 pF, 0.3 pF, 358.15 K). The bench measures C and Cp at the summing node of each corner's netlist (ff_hot: 1.049 pF and 43 fF, sampled term 99.1 uV). The row is open: the amplifier's share is 127 to 140 uV, listed in ``signoff/pending``.
   * - DR2
     - At 55 degrees of margin a two-pole step needs about 126 ns. The triode array's gates load the outputs, the
       slow corner adds 27% to the time constant, and the next stage still holds the opposite residue, so the
       step is 1.26 V rather than 0.8 V.
     - serious
     - 65 degrees as the design target, about 1.5 pF of load a side counted with the trim array, 120 MHz of
       GBW at tt, and a settling bench that runs a -0.8 V residue before the measured +0.8 V one.
     - settling bench; ota_ac prints ugf_mhz with the trim array in place. Met at every corner and both temperatures, worst 56.7 ns at ss_cold, 85 C; ugf_mhz 181.6 at tt.
   * - DR3
     - Gain-error inputs of +-75 mV sit 25 mV from the +-0.1 V thresholds, inside the comparators' offset spread,
       so a sample decides D = 1 and the slope reads -1.33.
     - serious
     - gainerr is a block deck (sampler, core, clkgen, bias) with the selects held at D = 0 and inputs of +-40 mV.
       Gain target 90 dB at every condition, 94 dB at tt.
     - gainerr, 20 samples at each corner. Bench in place; met at tt and ff_hot, missed at ss_cold (-0.112%), listed.
   * - DR4
     - The ladder's current through the 20 ohm reference sources moves Vref by 3.75 mV at 125 uA, 9.6 LSB at
       D = 3, if the residue is rebuilt with the nominal reference.
     - serious
     - The stage bench rebuilds with v(vrefp) - v(vrefn) measured at the stage's pins in phi2. The ladder draws
       at most 20 uA.
     - ``tests/test_stage_error.py`` (an ideal stage with a 0.798 V reference gives zero error); the stage bench
       prints the measured Vref. Test passes; the stage bench reads 0.7995 V at the pins at tt, 0.5 mV under nominal.
   * - DR5
     - Strobe and phi1e at the same instant put about 1 fC of kickback per comparator on the input before the
       top plates open, a code-dependent error of 0.8 to 1.9 mV.
     - serious
     - Strobe rises at least 0.5 ns after phi1e is low at every corner.
     - clkgen deck printing phi1e_to_strobe_ns at each corner. Project row strobe_after_sampling, met: 0.90 ns at ff_hot, 1.31 ns at ss_cold.
   * - DR6
     - In phi2 the bottom-plate switches are open, so an AC input reaches the output only through off-switch
       capacitance and the PSRR ratio is off by 70 dB or more.
     - serious
     - The supply-to-residue gain in phi2 is referred to the input by the stage gain of 4.
     - psrr prints the supply-to-residue gain and the gain it is referred by. psrr prints stage_gain and supply_gain_db (-79.3 dB at tt, sample 1); row met, worst 81.7 dB.
   * - DR7
     - With latch at 99 ns and selects by 101 ns, the old code could drive the DAC for up to 1 ns after phi2, and
       a -3 to +3 change could tie vrefp to vrefn through a unit.
     - serious
     - Strobe 96.5 ns, latch 98.5 ns, selects within 2 ns of latch, DAC drivers gated by phi2d and
       break-before-make.
     - a stage run with inputs alternating between +-0.75 V, outside CI. Run at tt with eight alternating conversions: no two channels of a unit on together and no old-code pulse (design notes). Not run at the other corners.
   * - DR8
     - The SC CMFB's capacitors start near 0 V, so the output common mode starts 0.3 V off, the triodes leave
       their overdrive and the gain falls towards A0 for about 26 cycles.
     - serious
     - The CMFB converges within 10 cycles, the stage bench waits 12, and block benches preset the CMFB charge
       with .ic.
     - the stage bench prints the common-mode error at its first measured cycle. The stage bench prints cm_error_mv at its first measured cycle: 9.9 mV at tt, 18.1 at ss_cold, 1.7 at ff_hot. The block decks spend six warm-up cycles instead of presetting the CMFB with .ic, so the .ic comparison has not been made.
   * - DR9
     - The model had no weight for each unit, so a unit drawn 10% large moved none of its figures.
     - serious
     - The model takes each unit's Ci/Cf from a sampler run, and a project row holds its DNL to 0.5 LSB.
     - Open: the model is not built yet.
   * - DR10
     - Sixty whole-stage runs for the gain-error row were estimated at 120 CPU-minutes.
     - moderate
     - The block deck of DR3, with both points in one run.
     - CI wall time and per-bench times in report.json. The bench measures C and Cp at the summing node of each corner's netlist (ff_hot: 1.049 pF and 43 fF, sampled term 99.1 uV). The row is open: the amplifier's share is 127 to 140 uV, listed in ``signoff/pending``.0
   * - R1
     - A 5.8 Mohm triode with 0.45 pF of gate is an RC line of 2.6 us. Ninety nanoseconds after a step it still
       draws about three times its final current, so the residue is 1.5 mV from final, and a quasi-static model
       of one long device hides it. If the triodes also carried the pair's bias, the pair's source pole would
       sit near 1 MHz.
     - serious
     - The followers that form the feedback pair have their own sinks, so no DC flows through the string. Each
       follower feeds a quarter of its current to the folding node, which lets R be four times smaller for the
       same Ro, and the string's R times its channel capacitance is about 0.28 us (1.3 Mohm and 220 fF, an
       estimate). The string is built of unit devices in series, 70 of them at the tt code.
     - settling bench with the -0.8 V residue first. Met at tt, 27 C (35.1 ns); the corners run in CI.
   * - R2
     - With 0.2 V of overdrive the triodes gated from the outputs cut off within the +-0.4 V swing a side, R falls
       by a third and the gain turns negative, while every planned bench looks only near zero output.
     - serious
     - The string sits between the followers' sources, whose mid-point stays put, and its gate is a bias held 0.46 V
       above threshold by a replica of the followers from vcm. The gates do not follow the outputs' common mode
       yet, as the specification describes, because a direct gate from the outputs would need about 0.8 V of
       overdrive. A project row holds the worst signed gain over -0.8 to +0.8 V of output.
     - ota_ac, row gain_swing (74 dB). Still open and listed: 57 dB at tt, limited by the cascodes' headroom
       rather than by the string.
   * - R3
     - A parallel binary array has its highest resistance in the LSB device, which alone would need about
       9.6 pF of gate, 18 pF for the array, against a 1.5 pF load budget.
     - serious
     - A series string of binary-weighted segments (16, 8, 4, 2 and 1 units a half), each with a bypass switch,
       so a set bit shorts its segment and lowers R. Its gates sit on the followers' sources, not on the outputs.
     - the structure of ``ip/trim.spice``; the string's load is inside the ota_ac and stability runs.
