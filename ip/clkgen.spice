* Non-overlapping clock phases, strobe and latch from the bench clock

* Gates
.subckt clkgen_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={0.3}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={0.3} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nand2

.subckt clkgen_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={0.3} ps={2*wp+0.58}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={0.3}
.ends clkgen_nor2

* Delay cell, two slow inverters. The channel length sets the delay, about
* 1 ns a cell at l=1 (clkgen_tb, tt), and it tracks the other gates over corners.
.subckt clkgen_delay a y vdd vss l=1
x1 a m vdd vss clkgen_inv wn=0.42 wp=0.84 l={l}
x2 m y vdd vss clkgen_inv wn=0.42 wp=0.84 l={l}
.ends clkgen_delay

.subckt clkgen vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d strobe latch

* Clock input
xin1 clk clkb vdd vss clkgen_inv wn=0.84 wp=1.68
xin2 clkb ck vdd vss clkgen_inv wn=1.68 wp=3.36

* Sampling phase. phi1e waits for phi2 and phi2d to be low at the pins
xen1 phi2 phi2d en1n vdd vss clkgen_nor2
xden1 en1n en1 vdd vss clkgen_delay l=0.7
xp1e ck en1 p1en vdd vss clkgen_nand2

* phi1 falls about 1 ns after phi1e
xd1 p1en d1 vdd vss clkgen_delay
xp1 p1en d1 p1 vdd vss clkgen_nand2

* Strobe rises about 1 ns after phi1e is low at its pin and falls on the
* clock's rising edge, long before the next sampling instant.
xds phi1e ds vdd vss clkgen_delay
xst ck ds st vdd vss clkgen_nor2 wn=0.84 wp=3.36

* Latch rises about 2 ns after strobe and falls with it
xdl1 st dl1 vdd vss clkgen_delay
xdl2 dl1 dl2 vdd vss clkgen_delay
xla st dl2 lan vdd vss clkgen_nand2
xlai lan la vdd vss clkgen_inv

* Amplify phase, about 1.5 ns after latch, once phi1 and phi1e are low at the pins
xdp1 la dp1 vdd vss clkgen_delay
xdp2 dp1 dp2 vdd vss clkgen_delay l=0.7
xen2 phi1 phi1e en2 vdd vss clkgen_nor2
xp2a la dp2 p2an vdd vss clkgen_nand2
xp2ai p2an p2a vdd vss clkgen_inv
xp2 p2a en2 p2n vdd vss clkgen_nand2

* phi2d rises about 1 ns after phi2 and falls with it
xdd p2n dd vdd vss clkgen_delay
xp2d p2n dd p2dn vdd vss clkgen_nor2

* Output drivers, tapered into the loads: phi1 and phi2 pairs drive the
* sampler's switch gates (a few hundred fF), strobe six comparator tails,
* latch one logic input. A complement is one stage off its phase, so each
* pair crosses within one gate delay.
xo1e1 p1en o1e1 vdd vss clkgen_inv wn=0.84 wp=1.68
xo1e2 o1e1 o1e2 vdd vss clkgen_inv wn=1.68 wp=3.36
xo1e3 o1e2 phi1e vdd vss clkgen_inv wn=2 wp=4
xo1eb1 p1en o1eb1 vdd vss clkgen_inv wn=1.68 wp=3.36
xo1eb2 o1eb1 phi1eb vdd vss clkgen_inv wn=2 wp=4

xo11 p1 o11 vdd vss clkgen_inv wn=2 wp=4
xo12 o11 phi1 vdd vss clkgen_inv wn=8 wp=16
xo1b1 p1 o1b1 vdd vss clkgen_inv wn=1 wp=2
xo1b2 o1b1 o1b2 vdd vss clkgen_inv wn=3 wp=6
xo1b3 o1b2 phi1b vdd vss clkgen_inv wn=8 wp=16

xo21 p2n o21 vdd vss clkgen_inv wn=2 wp=4
xo22 o21 o22 vdd vss clkgen_inv wn=4 wp=8
xo23 o22 phi2 vdd vss clkgen_inv wn=8 wp=16
xo2b1 p2n o2b1 vdd vss clkgen_inv wn=2 wp=4
xo2b2 o2b1 o2b2 vdd vss clkgen_inv wn=4 wp=8
xo2b3 o2b2 o2b3 vdd vss clkgen_inv wn=8 wp=16
xo2b4 o2b3 phi2b vdd vss clkgen_inv wn=8 wp=16

xo2d1 p2dn o2d1 vdd vss clkgen_inv wn=1 wp=2
xo2d2 o2d1 phi2d vdd vss clkgen_inv wn=2 wp=4

xost1 st ost1 vdd vss clkgen_inv wn=1 wp=2
xost2 ost1 strobe vdd vss clkgen_inv wn=4 wp=8

xola1 la ola1 vdd vss clkgen_inv wn=0.42 wp=0.84
xola2 ola1 latch vdd vss clkgen_inv wn=0.84 wp=1.68
.ends clkgen
