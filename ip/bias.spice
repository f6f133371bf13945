* Cascode bias from the reference current

.subckt bias vdd vss ibias vbn vbp vbnc vbpc

* reference diode, one 20 uA unit of the tail
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* vbp, one 20 uA unit of the folding sources
xmp vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6

* vbn, its own diode so that ibias stays a separate pin
xsn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* vbnc, a weak diode that leaves about 0.25 V across the sinks
xsnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58

* vbpc, held above ground by a poly resistor so that the folding nodes, and with them the
* cascode and input-pair drain voltages, stay put when the supply moves
xspc vbpc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* about 3.5 kohm, 70 mV: the folding sources then keep about 0.45 V, which leaves them in saturation
* from 1.71 to 1.89 V
xrpc vbpc vss vss sky130_fd_pr__res_high_po_0p35 l=2.6
.ends
