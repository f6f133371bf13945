* Bench fixtures shared by the stage decks: the next stage's sampling load

* next stage: 0.6 pF a side behind a transmission gate that tracks in phi2
.subckt next_stage vdd vss in vcm phi2 phi2b
XMN in phi2 hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP in phi2b hold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC hold vcm sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
.ends
