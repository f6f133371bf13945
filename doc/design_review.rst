Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked
concrete cases through it by reading and calculation, and each fault below comes with its failing case. A second
reading of the plan later added R1 to R3. DR11 to DR26 come from the review of the built stage and of the revised
plan, DR27 to DR31 from the review of the stage with its core drawn, and DR32 to DR36 from a review of the
plan beyond the specification. The table keeps the fix now in the design and the run or test that covers it.
"Open" means the run that would show the fault gone has not been made yet. Figures marked as the CI run's come
from the latest clean-clone run of ``.ci/run`` that the row names. From DR27 on, that run simulates the core, the
sampler, the comparators and the ladder extracted, and the bias and clock generator from their schematics;
earlier rows keep the figures of the run with only the core drawn.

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
     - noise bench (prints both terms); ``tests/test_noise_sum.py`` (1.05 pF, 0.3 pF, 358.15 K). The bench
       measures C and Cp at the summing node of each corner's netlist (ff_hot: 1.05 pF and 43 fF). Met on the
       extracted core (CI run): 116.3 uV at tt, 109.1 at ss_cold and 124.6 at ff_hot (DR13, DR25).
   * - DR2
     - At 55 degrees of margin a two-pole step needs about 126 ns. The triode array's gates load the outputs, the
       slow corner adds 27% to the time constant, and the next stage still holds the opposite residue, so the
       step is 1.26 V rather than 0.8 V.
     - serious
     - 65 degrees as the design target, about 1.5 pF of load a side counted with the trim array, 120 MHz of
       GBW at tt, and a settling bench that runs a -0.8 V residue before the measured +0.8 V one.
     - settling bench; ota_ac prints ugf_mhz with the trim array in place. Met on the extracted core (CI run):
       worst 56.5 ns at ff_hot, 85 C. ugf_mhz is 109 to 161.6 over the 27 points on the extracted core (signoff
       sim of ota_ac).
   * - DR3
     - Gain-error inputs of +-75 mV sit 25 mV from the +-0.1 V thresholds, inside the comparators' offset spread,
       so a sample decides D = 1 and the slope reads -1.33.
     - serious
     - gainerr is a block deck (sampler, core, clkgen, bias) with the selects held at D = 0 and inputs of +-40 mV.
       Gain target 90 dB at every condition, 94 dB at tt.
     - gainerr, 20 samples at each corner. Met on the extracted core (CI run): +0.089% at tt, -0.090% at
       ss_cold and +0.088% at ff_hot, as mean and three sigma. It was first missed at ss_cold (-0.186%): a +-0.16 V
       residue was still rising when read at ss, 0 C, because the regular-Vt transmission gates of the CMFB, the
       gate shift and the next stage conduct weakly there. Low-Vt switches removed the tail, and a flip-around
       unit one grid step shorter centres the spread on a gain of 4 (design notes, section on the gain error at
       ss_cold). About 0.01% is left on either side.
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
     - psrr prints the supply-to-residue gain and the gain it is referred by (stage_gain and supply_gain_db).
       The first cut's 81.7 dB came with the common-mode loop held open. With the loop live, worst 85.1 dB
       over 60 samples on the extracted core (DR16, CI run).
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
     - the stage bench prints cm_error_mv at its first measured cycle (first cut: 9.9 mV at tt, 18.1 at
       ss_cold, 1.7 at ff_hot). The block decks now preset the CMFB and the gate shift with .ic. At the first
       measured conversion of the gain-error block deck the common-mode error was +9.65 mV with the presets
       and -71.3 mV without (tt, schematic). With the presets, zero, one or two warm-up cycles moved no residue
       by more than 15 uV (tt, extracted core). The stage bench, started from a supply ramp with 13 cycles, read
       -6.9, -6.8 and -10.2 mV at tt, ss_cold and ff_hot (CI run). Preset like the block decks, with three
       cycles, it reads -5.6, -4.5 and -6.4 mV, every residue within 7 uV of the 13-cycle run's (see DR15).
   * - DR9
     - The model had no weight for each unit, so a unit drawn 10% large moved none of its figures.
     - serious
     - The model takes each unit's Ci/Cf from a sampler run, and a project row holds its DNL to 0.5 LSB.
     - row dnl of the ``linearity`` bench and the planted DAC unit drawn 1.1 times its size. The model reads
       each unit's weight from an AC run of the sampler. Met (CI run, tt): 0.137 LSB; the planted unit reads
       1.02 LSB and fails the row.
   * - DR10
     - Sixty whole-stage runs for the gain-error row were estimated at 120 CPU-minutes.
     - moderate
     - The block deck of DR3, with both points in one run.
     - gainerr, the block deck of DR3 (sampler, core, clkgen, bias) with both points in one run. Its CPU time is
       tabled with the other benches' in the design notes, section on CI time: 66 runs, 28.6 minutes of the CI
       run's 74.1 CPU-minutes.
   * - R1
     - A 5.8 Mohm triode with 0.45 pF of gate is an RC line of 2.6 us. Ninety nanoseconds after a step it still
       draws about three times its final current, so the residue is 1.5 mV from final, and a quasi-static model
       of one long device hides it. If the triodes also carried the pair's bias, the pair's source pole would
       sit near 1 MHz.
     - serious
     - The followers that form the feedback pair have their own sinks, so no DC flows through the string. Each
       follower is split into eight units, one feeding the opposite folding node and seven dumping into vdd, so
       the fed-back current is an eighth of the string's current and R can be eight times smaller for the same
       Ro. The string is built of 0.42/0.45 um low-Vt unit devices in series, 14 fixed and 31 switched a half,
       56 of them at the tt code of 17.
     - settling bench with the -0.8 V residue first. Met on the extracted core (CI run): 45.8 and 56.3 ns at
       tt, 49.6 and 55.4 ns at ss_cold, 50.1 and 56.5 ns at ff_hot (0 and 85 C).
   * - R2
     - With 0.2 V of overdrive the triodes gated from the outputs cut off within the +-0.4 V swing a side, R falls
       by a third and the gain turns negative, while every planned bench looks only near zero output.
     - serious
     - The string sits between the followers' sources, whose mid-point stays put. Its one gate follows the
       outputs' common mode through a switched-capacitor level shift (``ip/gateshift.spice``) whose reference
       is the replica of the followers from vcm, with about 0.49 V of overdrive. A project row holds the worst
       signed gain over -0.8 to +0.8 V of output.
     - ota_ac, row gain_swing (74 dB), at all 27 points. Met on the extracted core (CI run): worst 75.53 dB at
       ss_cold, 85 C, 1.71 V.
   * - R3
     - A parallel binary array has its highest resistance in the LSB device, which alone would need about
       9.6 pF of gate, 18 pF for the array, against a 1.5 pF load budget.
     - serious
     - A series string of binary-weighted segments (16, 8, 4, 2 and 1 units a half), each with a bypass switch,
       so a set bit shorts its segment and lowers R. Its gates sit on the followers' sources, not on the outputs.
     - the structure of ``ip/trim.spice``; the string's load is inside the ota_ac and stability runs.
   * - DR11
     - At ss, 1.71 V, 85 C the P cascode on the 1.3 V output kept 13 mV of saturation margin and its gds rose
       23 times. The gain at +-0.8 V of output fell to 68.4 dB and the residue's gain at full scale was 0.139%
       short with no mismatch. Hot, not cold, is the headroom corner.
     - serious
     - The output common mode stays at vcm and the room comes from the P stack. The folding sources' drop is
       60 mV smaller (a wider triode device in the vbpc replica), the P cascodes are 9 fingers of 27/1.5 a side,
       and the CMFB offset of DR15 is gone. The N cascodes went from three 16/1 fingers to six of 16/2 a side,
       because 1 um left gain_swing short at 0.5 V out and 85 C.
     - ota_ac, row gain_swing at the nine points of every corner, and the P cascode's margin in the design
       notes (93 mV at ss, 85 C, schematic, before the N cascodes were lengthened). Met on the extracted core
       (CI run, 27 points): 75.53 dB worst at ss_cold, 85 C, 1.71 V.
   * - DR12
     - gainerr's +-40 mV inputs gave only +-0.16 V of residue, and no row ran it hot at 1.71 V, so DR11's
       0.139% stayed unseen while the row passed.
     - serious
     - gainerr converts +-40 mV and +-0.2 V of input in one run (+-0.16 and +-0.8 V of residue) and reports
       the worse of the two slopes. The project row gain_error_hot runs it at 85 C and 1.71 V at every corner,
       without mismatch, to +-0.1%.
     - row gain_error_hot; ``tests/test_gain_error.py``. Met on the extracted core (CI run): -0.036% at tt,
       -0.043% at ss_cold and -0.028% at ff_hot. The mismatch row gain_error is met too; see DR3.
   * - DR13
     - The amplifier gave 127 uV at tt and 140 uV at ss_cold (85 C, at the input) against about 84 uV left
       beside the sampled term. The input pair made a quarter of the output noise power, and the folding
       sources, sinks and cascodes 70%.
     - serious
     - An input pair of three 13/0.5 low-Vt fingers a side near weak inversion, the tail from 300 to 540 uA,
       and a 0.7 pF MIM between the outputs. The load devices' share X fell from 2.7 to 1.8. The noise bench
       prints each group's share.
     - noise row at every corner, with the group shares in the design notes. Met on the extracted core (CI
       run): 116.3 uV at tt, 109.1 at ss_cold and 124.6 at ff_hot, the input pair 33 to 35% of the output
       noise power.
   * - DR14
     - The string's gates sat on a replica bias at 0.49 V of overdrive rather than on the outputs, as the
       specification has it. R rose 6.7% at +0.8 V of output, and the gain at tt, 85 C spanned 84.9 to
       90.9 dB over supply.
     - serious
     - The string's one gate follows the outputs' common mode through the switched-capacitor level shift of
       ``ip/gateshift.spice``: two 100 fF capacitors charged to vcm - tr in phi1 and hung between each output
       and the gate in phi2. The replica follower and a saturated string device set tr.
     - the comparison of gain over the swing, first cut against second pass, in the design notes (ota_ac, tt,
       schematic): 82.6 against 81.2 dB at +-0.8 V, 27 C, and 74.9 against 69.2 dB at 85 C, 1.71 V. The AC
       benches hold the gate at tr, so this compares the cores, and the built shift is judged by DR24's row.
   * - DR15
     - The control sinks were L = 1 against the L = 2 diode at vbn, so cmc sat 5 to 13 mV off vbn and the
       outputs settled up to 19 mV above vcm at ss, 85 C, more than DR11's margin.
     - serious
     - Fixed and control sinks are the same 4/2 units, and the CMFB's refresh reference vcr comes from a
       replica of one half at a third, finger for finger, ending in a cascoded diode on control sinks.
     - the stage bench's cm_error_mv at every corner, under 5 mV. At the ota_ac operating point the outputs sit
       within 1 mV of vcm at every corner (schematic, design notes). Open: the stage bench reads -5.6 mV at tt,
       -4.5 at ss_cold and -6.4 at ff_hot at its first conversion (extracted core, CI run), with cmc and the
       string's gate preset and three warm-up cycles. About -4.8 mV of it comes with the 0.72 V residue of
       that conversion (the last conversion, also at 0.72 V, read -4.8 mV at tt in an earlier run), and later
       conversions read -1 to -2 mV. From empty capacitors after a supply ramp the warm-up takes 13 cycles,
       because the gate shift pumps its reference tr at start-up (design notes).
   * - DR16
     - The fixture held cmc on 1 F, so the CMFB did nothing at 1 MHz, and the phase pins came from an ideal
       source rather than the rippled supply. The 81.7 dB was not the circuit's figure.
     - serious
     - cmc takes its DC through 1 Tohm from a transconductor on 1 F, so the CMFB's own capacitors close the
       common-mode loop at 1 MHz. A 1 GH inductor, as in the stability bench, was tried first and read the
       output noise 8% high. The fixture's high phases come from vdd through 50 ohm.
     - psrr, 20 samples at each corner. Met on the extracted core (CI run): worst 85.1 dB at ff_hot, sample 2,
       over 60 samples from 85.1 to 96.9 dB.
   * - DR17
     - settling and gainerr waited 6 cycles with no preset charge. At tt the output common mode was -180 mV off
       at cycle 3 and still -5.8 mV at the first measured conversion.
     - moderate
     - settling, gainerr, stage and dac_timing start in phi1, read vcr and tr from an operating point, preset
       cmc and the string's gate to them with .ic, and warm up for one to three cycles.
     - DR8's comparison in the design notes: +9.65 mV of common-mode error at the first measured conversion
       with the presets, against -71.3 mV without (gain-error block deck, tt, schematic).
   * - DR18
     - The string's gates hung on a diode node of about 80 kohm with about 0.3 pF, near 24 ns (an estimate),
       and the loop phase had a doublet near 15 to 18 MHz at ss, 85 C, which the phase margin would not show.
     - moderate
     - The gates are no longer on the diode node. The level shift drives them from the outputs through its
       capacitors in phi2, and they hold their charge in phi1. The diode node tr only refreshes the shift's
       capacitors in phi1.
     - settling at 0 and 85 C of every corner. Met on the extracted core (CI run): 45.8 and 56.3 ns at tt,
       49.6 and 55.4 at ss_cold, 50.1 and 56.5 at ff_hot (0 and 85 C). The residue is within 1 uV of its value
       at 380 ns from 200 ns on (tt, 85 C), so no slow tail is left.
   * - DR19
     - The ramp's points sat 50 mV from each threshold, so residues reached +-0.2 V, and +-0.6 V only at the
       ends. A run at other inputs reached +-0.36 and +-0.76 V of residue and 0.60 LSB at ff_hot with every
       code right, and its error followed the DAC code, a DAC-path error rather than a gain or settling one.
     - serious
     - The ramp's points sit 15 mV either side of every threshold and at +-0.65 and +-0.78 V, so residues
       reach +-0.34 V, +-0.65 V and the ends of the full scale. The code-following error was charge injection
       of the top-plate transmission gates (0.85 mV of residue at ff_hot). Lone low-Vt PMOS top-plate
       switches leave under 0.07 mV.
     - rows function_tt and function; ``tests/test_stage_error.py`` (the new ramp gives zero error on an ideal
       stage). Met on the extracted core (CI run): 0.185 LSB at tt, 0.197 at ss_cold and 0.162 at ff_hot, every
       code right.
   * - DR20
     - The comparators' offset had no mismatch run (about 8 mV sigma was an estimate), and at ss_cold the first
       decision after the operating point was lost for a reason not found.
     - moderate
     - comparator_offset finds the +0.5 V comparator's flip point by successive approximation over ten strobe
       cycles, beside its five neighbours on the ladder. A project row holds it within +-40 mV over 20 samples
       at each corner, against the 100 mV that the redundancy tolerates. The lost decision came from the
       StrongARM tail floating in reset, and a reset device on the tail (xrt) fixes it. The decision row now
       judges the first decision too.
     - rows comparator_offset and comparator_decisions; ``tests/test_comparator_offset.py``. The first latch
       gave 45.1 mV at ss_cold and missed the row. Four times the latch area gave 27 mV but moved the inner
       thresholds by more than 5 mV at tt. The latch at L = 0.3, twice the area, meets it: worst 37.2 mV at
       ss_cold, sample 5, over 60 samples (CI run, schematic comparators), with every 5 mV decision right.
   * - DR21
     - A clean-clone CI run took 70 minutes of wall time and about 460 CPU-minutes on a shared 8-core machine,
       against 120 minutes on what may be 2 cores. The 60 gain-error runs were two thirds of it.
     - serious
     - The presets of DR17 let settling and gainerr warm up in two cycles instead of six, and settling's final
       phi2 lasts 400 ns instead of 1 us. The long transient decks (settling, gainerr, stage) integrate with gear
       under an explicit largest step (DR26) and save only the nodes they measure. The mismatch bench holds the
       comparators and the ladder alone. No row lost samples or points.
     - the CPU time of the whole run and of each bench, in the design notes, section on CI time. The
       clean-clone run took 12 min 51 s and 74.1 CPU-minutes with the extracted core, the comparator mismatch
       runs, the model, the logic benches and the flow in it. Before the stage deck was preset, three runs of
       one design took 76.2, 86.4 and 102.3 CPU-minutes, the last above the cap (design notes).
   * - DR22
     - The followers' sources sit at 0.11 V at 0.5 V out against about 0.06 V for their sinks, so a lower
       output common mode would put the low follower's sink at its edge, worst cold. The CMFB refresh, the
       phi1 reset and every bench servo are tied to vcm.
     - serious
     - The output common mode stays at vcm, so the CMFB, the reset and the servos keep their reference. The
       P side's room came from the P stack (DR11), and the N side is tabled with it at 0 and 85 C in the
       design notes.
     - DR11's runs, and the follower sinks' margin at 0.5 V out in the design notes: 24 mV at ss, 0 C,
       1.71 V, the tightest device cold (ota_ac operating point, schematic). Not rerun on the extracted core;
       the extraction adds capacitance only, so the operating point is the schematic's.
   * - DR23
     - The string carries about 0.6 V at +-0.8 V of output. At 0.2 V of overdrive its top end leaves triode near
       +-0.4 V, R falls by a third and the gain turns negative over the outer half of the range. Gating each
       half from its own output makes R rise by 10 to 20% at +-0.8 V.
     - serious
     - One gate at the string's common mode, following the outputs' common mode through the level shift of
       DR14, with about 0.49 V of overdrive.
     - row gain_swing at every corner with the gated string, and DR14's comparison. Met on the extracted core:
       75.56 dB worst at ss_cold, 85 C, 1.71 V (signoff sim of ota_ac, 27 points).
   * - DR24
     - An AC bench starts from an operating point where a node reached only through capacitors has no DC path,
       so holding it at the replica's level measures the intended shift, not the built one. A transient deck
       that warms up for two or three cycles reads R while an unset shift still moves.
     - serious
     - The string's gate is preset to tr with .ic wherever cmc is preset (settling, gainerr, stage, dac_timing). The
       AC benches hold it at tr through 1 GH. The project row gate_shift holds the built shift within
       +-16 mV of tr where the gain-error deck's last conversion ends (one trim code is about 19 mV of
       overdrive).
     - row gate_shift. Met on the extracted core (CI run): -11.9 mV at tt, -9.7 at ss_cold and -14.2 at
       ff_hot.
   * - DR25
     - The first review allotted the amplifier 65 uV and the revised plan 84 uV, which closes only at 43 fF of
       Cp. At Cp = 0.1 pF the sampled term is 101 uV at ff_hot, which leaves 81 uV, and more input-pair current
       alone hardly moves the integrated noise because the bandwidth grows with it.
     - serious
     - One allowance a corner at Cp = 0.1 pF: 89 uV at tt, about 95 at ss_cold and 81 at ff_hot. It is bought
       with the 0.7 pF differential load, the tail current raised to 540 uA and the higher input-pair gm/Id of
       DR13.
     - noise row at every corner. The amplifier's share on the extracted core (noise bench): 66.5 uV at tt,
       58.3 at ss_cold and 72.1 at ff_hot, inside the allowances.
   * - DR26
     - The 60 gain-error runs alone took 177 CPU-minutes, and ``tran 0.1n`` pinned the largest step to 0.1 ns,
       at least 56,500 steps for the stage deck. The model's ramp and linearity ran at every corner and again
       under the DAC fault.
     - serious
     - An explicit largest step: 1 ns in settling and gainerr, 2 ns in the stage deck, 5 ns in
       comparator_offset. In settling, 2 ns moved the overshoot by 2 mV and the settling time by 8 ns (tt,
       0 C), so it keeps 1 ns. Each bench's CPU time is tabled, against a cap of 100 CPU-minutes for the run.
       The model is not built yet, so its short linearity bench and its ramp at tt only are still to come.
     - the CPU table in the design notes, section on CI time. Against a 0.1 ns step, gainerr moved no residue
       by more than 17 uV and settling read 57.0 instead of 57.5 ns (tt, extracted core, design notes).
   * - DR27
     - From a 1 us supply ramp with every capacitor empty, the output common mode at the first conversion after
       12 cycles was -22.5 mV at tt, -11.9 mV at ss_cold and -31.9 mV at ff_hot (extracted core), within 5 mV only
       at the third to fifth conversion. The shift capacitors pumped the gate shift's reference tr, a 0.42/3.5
       diode, to 1.5 V while the common mode was high. Every CI transient preset cmc and tg, so no row saw it.
     - serious
     - The count was set by the SC CMFB, not by tr. With tr held by an ideal source at its settled level, a trial
       start-up still took 11 cycles at tt and 12 at ff_hot, and the common mode followed the same path. The
       CMFB's refresh capacitors went from 50 to 200 fF, so the loop keeps less of its error each cycle. The
       pumping of tr is left as it is: it is back by the third conversion and does not set the count. The
       trim table, rerun, kept its codes.
     - row startup_cycles at every corner and its planted fault pumped_reference. The row startup_cycles holds at every corner (startup bench, a 1 us ramp and 16 cycles with no
       preset on the extracted sampler and core): 7 cycles at tt, ss_cold and ff_hot in the CI run, against
       11, 11 and 12 before. The planted fault restores the 50 fF capacitors rather than the reference, which
       the trial showed to be harmless, and reads 11 to 12 cycles (caught at ff_hot, 12).
   * - DR28
     - On a fresh clone, ``make`` stopped after 5 s with "there is no file build/layout/core.gds", because the
       stage target depended on the logic only.
     - moderate
     - Every target that simulates the core depends on ``layout``, ``make`` installs the Python packages it
       needs, and ``.ci/run`` runs ``make`` before ``make test``.
     - CI. A fresh clone with an empty HOME ran ``make`` to the stage's conversions (3 min), and the clean-clone CI
       run of ``.ci/run`` runs ``make`` before ``make test``.
   * - DR29
     - Gain error (-0.090% of 0.1%) and noise (124.6 of 130 uV) move with the summing node's Cp (0.10 pF with the
       sampler a schematic) and with any imbalance between the sides, and the drawn array adds top-plate wiring
       and switch junctions.
     - serious
     - The sampler is drawn (``layout/sampler.py``): one row of eight units in the order P0 N2 N1 P3 N3 P1 P2
       N0 inside a ring of 22 dummies, so both sides share a centroid, every top plate on a met5 lead of the same
       length, bottom plates under grounded met3 strips where the top-plate bars cross them, and the switch rows
       mirrored for the two sides. Each side's top-plate wiring is 25.5 fF to ground inside the sampler and 29.5 fF
       with the route over the core, and no top plate couples to an output inside the sampler.
     - rows gain_error and noise at every corner with the sampler extracted. Met with the sampler extracted (CI run): gain error +0.085% at tt, ss_cold and ff_hot as mean and three
       sigma, noise 114.3, 107.6 and 122.0 uV. Cp rose from 100 to 137 fF at every corner (noise bench), which
       the larger sampled C (1.25 pF at tt in the extracted netlist) outweighs in these runs.
   * - DR30
     - Two draws of 20 samples a corner gave sigma of 0.025 to 0.030% for the gain error, and three sigma of the
       300 fF units alone is near 0.085%, so no amplifier change widens the margin. The mean was +0.010% at tt and
       +0.013% at ff_hot against -0.001% at ss_cold.
     - minor
     - Keep the mean within +-0.003% of 4 at every corner where the array allows it. The margin is the units'.
     - row gain_error. Met (CI run). The mean is +0.026% at tt, +0.017% at ss_cold and +0.027% at ff_hot, outside the
       +-0.003% window: without mismatch the corners lie 0.007% apart, and flip-around units that centred that
       spread (11.88 x 12.29 um) failed the row at ss_cold (-0.108%), so 12.08 x 12.085 um stays (design notes,
       section on the drawn sampler).
   * - DR31
     - Halving ibias for a half-rate mode doubles Ro while the string's R stays, so the full-rate code would put R
       below Ro and latch the core. The string cannot reach the doubled R (90 units at code 0).
     - serious for the modes
     - The mode gets its own trim table, and the string a sixth bit or an overdrive set by the mode.
     - open: the half-rate mode is not built.
   * - DR32
     - Once a leaf is drawn and loses its wire loads, a route between cells is an ideal wire. 40 um of topp on
       met2 0.5 um from outp would put about 1.5 fF on the feedback unit, 0.5% of gain.
     - serious
     - The sampler abuts the core's left edge, but the core's summing-node pins lie 46 um and its output trunks
       30 and 51 um inside it, so four routes over the core remain. ``ip/routes.spice`` holds Magic's figures for
       them, drawn over the core, as estimates (4.0 and 3.7 fF to ground on the summing nodes, 0.21 fF from each
       to outp), and every bench that joins the sampler and the core includes it. The flip-around unit's
       finer steps come from trading w against l (12.08 x 12.085 um).
     - gainerr and noise at every corner with the sampler extracted. gainerr and noise at every corner with the sampler extracted and the routes estimated (CI run, met).
       The route lengths are in the design notes, section on the drawn sampler. The routes over the core are
       still estimates, not extractions.
   * - DR33
     - Pulling vbp and vbpc to vdd in power-down leaves the bias NMOS mirrors on ibias, so about 100 uA still
       flows, and a bench current source with nowhere to go drives its node tens of volts high.
     - serious for the modes
     - Cut the mirrors at their gates, give the reference current a path to vss in power-down and count it apart
       from vdd, then pull the PMOS bias lines to vdd.
     - open: power-down is not built.
   * - DR34
     - The new rows (start-up, wake-up, half-rate gain, five block configurations, power-down power and their
       faults) add about 46 CPU-minutes to the 65 to 74 of today.
     - serious
     - CI stays at or under 30 minutes of wall time on 8 cores and 120 CPU-minutes, new rows run on short decks,
       and each new bench's CPU time is tabled before it lands.
     - the CPU table in the design notes, section on CI time. Open: the clean-clone CI run took 24 min 15 s
       and 111.0 CPU-minutes on 8 cores, with the start-up row, its fault and three new block configurations in
       it, and a later one 111.5, but other runs of the same decks took 123.0, 157.5, 179.7, 153.0 and 158.5
       CPU-minutes (39 min 11 s, 31 min 39 s and 33 min 38 s of wall time for the last three), so the budget stands on
       ``signoff/pending`` until the gain-error and stage decks are shorter.
   * - DR35
     - The SC CMFB settles with an error that depends on corner and residue (-4.8 mV at tt with a 0.72 V residue,
       down to -24 mV at ff_cold_high), so a start-up window of 5 mV around vcm might never close.
     - moderate
     - The start-up row judges the common mode and the residue against the run's own settled values, the means
       of its last conversions, with one input of small residue and one near 0.7 V.
     - row startup_cycles and ``tests/test_startup.py``. Met at every corner: 7 cycles, with settled common modes of -0.5 to -3.2 mV (startup bench, CI run).
   * - DR36
     - While phi1 is held in power-down, tr, vcr, cmc and tg lose their drive and drift, so leaving power-down is
       a cold start with the output common mode high, DR27's pumping condition.
     - moderate
     - Hold phi1 for a counted number of cycles after pd falls, bring vbn up with vbp, and give wake-up the
       start-up row's 10-cycle limit.
     - open: power-down is not built.
   * - DR37
     - gain_swing holds cmc, so the CMFB loop is open. The pin table called the residue valid as phi2 falls,
       where this stage's switches open.
     - moderate
     - The tables and pin table say both.
     - documents only, not rerun.
