* Bottom-plate sampled capacitor array with its flip-around and DAC switches

* Transmission gate, n gate gn and p gate gp. Low-threshold devices, because
* at ss, 1.71 V and 0 C standard ones are barely on near vcm.
.subckt sampler_tg a b gn gp vdd vss wn=2 wp=4
xn a gn b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp a gp b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends sampler_tg

.subckt sampler_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends sampler_inv

.subckt sampler_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=0.3 ps=3.1
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=0.3
.ends sampler_nor2

.subckt sampler_nand4 a b c d y vdd vss
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=0.3
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.19 pd=0.3 ps=0.3
xnc m2 c m3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.19 pd=0.3 ps=0.3
xnd m3 d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=0.3 ps=3.1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends sampler_nand4

* Break-before-make driver of one DAC unit. A channel turns on only while
* phi2d is high, its select asks for it, and both other channels have their
* p gates high again, so at most one of the three is ever on.
.subckt sampler_driver phi2d dp dn hi hib mid midb lo lob vdd vss
xdpb dp dpb vdd vss sampler_inv
xdnb dn dnb vdd vss sampler_inv

* Requests, exclusive by construction
xreqhi dpb dn reqhi vdd vss sampler_nor2
xreqlo dnb dp reqlo vdd vss sampler_nor2
xreqmid dp dn reqmid vdd vss sampler_nor2

* Interlocked enables
xenhi phi2d reqhi midb lob enhin vdd vss sampler_nand4
xenmid phi2d reqmid hib lob enmidn vdd vss sampler_nand4
xenlo phi2d reqlo hib midb enlon vdd vss sampler_nand4

* Gate drivers. Each n gate and p gate drives two switches, one a side.
xghi enhin hi vdd vss sampler_inv wn=1 wp=2
xgmid enmidn mid vdd vss sampler_inv wn=1 wp=2
xglo enlon lo vdd vss sampler_inv wn=1 wp=2
xghib hi hib vdd vss sampler_inv wn=1.5 wp=3
xgmidb mid midb vdd vss sampler_inv wn=1.5 wp=3
xglob lo lob vdd vss sampler_inv wn=1.5 wp=3
.ends sampler_driver

.subckt sampler vdd vss vinp vinn vrefp vrefn vcm topp topn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b
+ phi2d dp2 dp1 dp0 dn2 dn1 dn0

* Capacitor units, 300 fF each at nominal (12 x 12.17 um), top plate first
* Unit 3 of each side, the one that flips around in phi2, is a little smaller in area: the gain
* 1 + (C0 + C1 + C2)/C3 sits about 0.03% above 4, which offsets the loop's finite gain at +-0.8 V of residue
* (82.6 dB at ss, 0 C, about -0.035%), so mismatch spreads around 4 and not around 0.9996 of it. It began one
* 5 nm grid step shorter (12 x 12.165 um). On the extracted array the mean of the gain error moved up by 0.002
* to 0.005%, and 12.08 x 12.085 um, the same perimeter with 0.0047% more area, takes about 0.0035% of gain
* back, a finer step than one of l alone (0.031%).
xcp0 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.17
xcp1 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.17
xcp2 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.17
xcp3 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=12.08 l=12.085
xcn0 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.17
xcn1 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.17
xcn2 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.17
xcn3 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=12.08 l=12.085

* Top plates to vcm until the sampling instant, through a lone p switch. The
* part of a switch's channel charge that stays on the top plate depends on the
* bottom path's resistance, which follows the input, and with a transmission
* gate here that left 0.85 mV of differential residue error at ff_hot. The p
* channel alone leaves under 0.07 mV. W=8 settles the top plates as fast as
* the old gate (sampler_tb, ss_cold).
xtopp topp phi1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopn topn phi1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bottom plates track the input in phi1, each unit through its own gate.
* Small, as 50 ohm and 1.2 pF already settle within 32 ns (sampler_tb, ss_cold).
xtrp0 bp0 vinp phi1 phi1b vdd vss sampler_tg wn=2 wp=4
xtrp1 bp1 vinp phi1 phi1b vdd vss sampler_tg wn=2 wp=4
xtrp2 bp2 vinp phi1 phi1b vdd vss sampler_tg wn=2 wp=4
xtrp3 bp3 vinp phi1 phi1b vdd vss sampler_tg wn=2 wp=4
xtrn0 bn0 vinn phi1 phi1b vdd vss sampler_tg wn=2 wp=4
xtrn1 bn1 vinn phi1 phi1b vdd vss sampler_tg wn=2 wp=4
xtrn2 bn2 vinn phi1 phi1b vdd vss sampler_tg wn=2 wp=4
xtrn3 bn3 vinn phi1 phi1b vdd vss sampler_tg wn=2 wp=4

* Outputs reset to vcm in phi1
xrsp outp vcm phi1 phi1b vdd vss sampler_tg wn=2 wp=4
xrsn outn vcm phi1 phi1b vdd vss sampler_tg wn=2 wp=4

* Flip-around unit in phi2, wide so that its pole with the unit sits far
* above the loop's unity gain
xfbp bp3 outp phi2 phi2b vdd vss sampler_tg wn=6 wp=12
xfbn bn3 outn phi2 phi2b vdd vss sampler_tg wn=6 wp=12

* DAC drivers
xdrv0 phi2d dp0 dn0 hi0 hib0 mid0 midb0 lo0 lob0 vdd vss sampler_driver
xdrv1 phi2d dp1 dn1 hi1 hib1 mid1 midb1 lo1 lob1 vdd vss sampler_driver
xdrv2 phi2d dp2 dn2 hi2 hib2 mid2 midb2 lo2 lob2 vdd vss sampler_driver

* DAC switches. A P unit goes to vrefp on dp and an N unit to vrefn, and the
* reverse on dn. Sized for a time constant with the unit well under 1 ns.
xdp0h bp0 vrefp hi0 hib0 vdd vss sampler_tg wn=3 wp=6
xdp0m bp0 vcm mid0 midb0 vdd vss sampler_tg wn=3 wp=6
xdp0l bp0 vrefn lo0 lob0 vdd vss sampler_tg wn=3 wp=6
xdp1h bp1 vrefp hi1 hib1 vdd vss sampler_tg wn=3 wp=6
xdp1m bp1 vcm mid1 midb1 vdd vss sampler_tg wn=3 wp=6
xdp1l bp1 vrefn lo1 lob1 vdd vss sampler_tg wn=3 wp=6
xdp2h bp2 vrefp hi2 hib2 vdd vss sampler_tg wn=3 wp=6
xdp2m bp2 vcm mid2 midb2 vdd vss sampler_tg wn=3 wp=6
xdp2l bp2 vrefn lo2 lob2 vdd vss sampler_tg wn=3 wp=6
xdn0h bn0 vrefn hi0 hib0 vdd vss sampler_tg wn=3 wp=6
xdn0m bn0 vcm mid0 midb0 vdd vss sampler_tg wn=3 wp=6
xdn0l bn0 vrefp lo0 lob0 vdd vss sampler_tg wn=3 wp=6
xdn1h bn1 vrefn hi1 hib1 vdd vss sampler_tg wn=3 wp=6
xdn1m bn1 vcm mid1 midb1 vdd vss sampler_tg wn=3 wp=6
xdn1l bn1 vrefp lo1 lob1 vdd vss sampler_tg wn=3 wp=6
xdn2h bn2 vrefn hi2 hib2 vdd vss sampler_tg wn=3 wp=6
xdn2m bn2 vcm mid2 midb2 vdd vss sampler_tg wn=3 wp=6
xdn2l bn2 vrefp lo2 lob2 vdd vss sampler_tg wn=3 wp=6

.ends sampler
