* Positive-feedback folded cascode amplifier without its trim string and CMFB

.subckt ota vdd vss inp inn outp outn cmc sa sb vtg vcm vbn vbp vbnc vbpc

* tail: 15 units of the bias's 20 uA diode, 300 uA
xtail1  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail2  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail3  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail4  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail5  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail6  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail7  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail8  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail9  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail10 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail11 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail12 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail13 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail14 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtail15 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* input pair: low Vt keeps the tail above its saturation voltage at 0.9 V in;
* 16/0.5 gives about 1.5 mS for 120 MHz into 1.5 pF with about 40 fF of gate
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6

* folding sources: 10.4 times the bias's pfet diode, about 195 uA; L = 2 halves their output
* conductance, and W/L = 250 keeps the saturation voltage near 0.14 V, so the bias's replica can
* leave them only 0.25 V and give the rest to the cascodes
xsrcp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=2 ad=145 as=145 pd=1001 ps=1001
xsrcn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=2 ad=145 as=145 pd=1001 ps=1001

* cascodes carry about 57 uA. Their output conductance rises steeply within 0.2 V of saturation and
* the feedback pair cancels it at one output level only, so they are wide for a low saturation
* voltage (0.11 V P, 0.10 V N) and keep 0.25 V or more at 1.3 V and 0.5 V out with a 1.8 V supply
xcpp outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=321 ps=321
xcpn outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=321 ps=321
xcnp outp vbnc nsp vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.6 ps=96.6
xcnn outn vbnc nsn vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.6 ps=96.6

* sinks: two fixed units and one device under CMFB control a side
xsnp1 nsp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsnp2 nsp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsnn1 nsn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsnn2 nsn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
* the control devices are short and sized to carry the remaining 20 uA at cmc = vbn, which keeps
* the cmc node light for the SC CMFB and the output common mode near vcm
xscp nsp cmc vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xscn nsn cmc vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* cross-coupled followers, wide so that a source stays above its sink's headroom at 0.5 V out;
* one unit of eight feeds the folding node and seven dump into vdd, which scales the fed-back current
* by 1/8 to match the cascodes' lower output conductance with the same string
xfpa1 foldp outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb1 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb2 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb3 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb4 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb5 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb6 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb7 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfna1 foldn outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb1 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb2 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb3 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb4 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb5 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb6 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb7 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* follower sinks, about 2.5 uA each so that no DC flows through the string. A follower's source
* falls to 0.11 V at 0.5 V out, and a sink's conductance there reaches the folding node, so they
* run in weak inversion from their own diode, with about 0.06 V of saturation voltage
xsfa sa vbf vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsfb sb vbf vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xbfs vbf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xbfd vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6

* triode gate bias: a replica follower from vcm sets the string's mid-point, and a saturated
* string device on top of it carries about 3.3 uA, so the string's overdrive is that device's,
* near 0.49 V, whatever its threshold
xfr1 vdd vcm rmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfr2 vdd vcm rmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfr3 vdd vcm rmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfr4 vdd vcm rmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfr5 vdd vcm rmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfr6 vdd vcm rmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfr7 vdd vcm rmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfr8 vdd vcm rmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsr1 rmid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr2 rmid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr3 rmid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgd vtg vtg rmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgs vtg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

.ends
