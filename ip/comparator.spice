* StrongARM comparator with four inputs and a NAND hold latch

.subckt comparator_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=0.3
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=0.3 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends comparator_nand2

.subckt comparator_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends comparator_inv

.subckt comparator vdd vss inp inn refp refn strobe q

* Tail. W=4 gives about 0.45 ns from strobe to q at 5 mV (comparator_tb, tt);
* W=2 was slower and lost decisions at ff_hot.
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pairs. The left drain sums inp and refn, the right one inn and refp.
* W=3 L=0.5 was sized for 8 mV of offset sigma at the outer thresholds, where
* the low side barely conducts. The mismatch run (comparator_offset) gives
* about 16 mV there, most of it from the latch pair below, as doubling these
* widths barely moved it. Each device is two fingers of 1.5 um, as drawn, so
* that the drains can alternate left, right, left, right on one diffusion.
xinp1 left inp tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xinp2 left inp tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrefn1 left refn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrefn2 left refn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xinn1 right inn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xinn2 right inn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrefp1 right refp tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrefp2 right refp tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Kickback cancellation. As the tail falls, each input gate takes charge in
* proportion to its overdrive, which the 50 ohm input and the ladder taps feel
* as an error between inp and inn (or refp and refn). A dummy channel under
* every input, emptied as the strobe reaches it through two inverters, gives
* roughly that charge back at the same moment. Minimum length, about a third
* of the input channel area, was found by trial in comparator_tb.
xkd1 strobe kd1 vdd vss comparator_inv
xkd2 kd1 kick vdd vss comparator_inv
xkinp kick inp kick vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkinn kick inn kick vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkrefp kick refp kick vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkrefn kick refn kick vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Cross-coupled latch, outl falls when the left side draws more. Its offset
* dominates, as the input pairs' gain hardly divides it. L = 0.3 doubles the
* area and brings the worst offset of 20 samples from 45 to 37 mV (ss_cold);
* four times the area at L = 0.15 reached 27 mV, but its drain capacitance
* moved the inner thresholds by more than 5 mV at tt.
xnl outl outr left vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnr outr outl right vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpl outl outr vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpr outr outl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Reset while strobe is low, minimum size as the reset phase lasts 100 ns.
* The tail is reset too. Left floating, it crept up through the input pairs
* after each decision and sat higher at the operating point than after 100 ns
* of reset, so the first decision had its own offset (up to 4 mV at the outer
* threshold, tt) and was lost at 5 mV.
xrl outl strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrr outr strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrdl left strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrdr right strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrt tail strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Buffers. The hold latch loads its inputs by its own state, which would
* favour the last decision, so both outputs see equal inverters instead.
xbl1 outl bl1 vdd vss comparator_inv
xbl2 bl1 setn vdd vss comparator_inv
xbr1 outr br1 vdd vss comparator_inv
xbr2 br1 resetn vdd vss comparator_inv

* Hold latch, q = 1 when inp - inn > refp - refn
xset setn qb q vdd vss comparator_nand2
xreset resetn q qb vdd vss comparator_nand2
.ends comparator
