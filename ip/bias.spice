* Cascode bias from the reference current

.subckt bias vdd vss ibias vbn vbp vbnc vbpc

* reference diode, one 20 uA unit of the tail
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* vbp, one 20 uA unit of the folding sources, L = 2 like them
xmp vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.6 ps=96.6

* vbn, its own diode so that ibias stays a separate pin
xsn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.6 ps=96.6
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* vbnc, a weak diode that leaves about 0.21 V across the sinks
xsnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.6 ps=96.6
xdnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58

* vbpc, a replica of a cascode (same current density) on a triode device, both gated from vbpc.
* The folding sources then keep the triode's 0.25 V at any supply and process, and all that is left
* above the output goes to the cascodes
xmpc1 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmpc2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmpc3 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmpc4 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdpc1 vbpc vbpc xpc vdd sky130_fd_pr__pfet_01v8 w=84 l=1.5 ad=24.36 as=24.36 pd=169 ps=169
xdpc2 vbpc vbpc xpc vdd sky130_fd_pr__pfet_01v8 w=84 l=1.5 ad=24.36 as=24.36 pd=169 ps=169
xdpc3 vbpc vbpc xpc vdd sky130_fd_pr__pfet_01v8 w=84 l=1.5 ad=24.36 as=24.36 pd=169 ps=169
xdpc4 vbpc vbpc xpc vdd sky130_fd_pr__pfet_01v8 w=84 l=1.5 ad=24.36 as=24.36 pd=169 ps=169
xtpc xpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
.ends
