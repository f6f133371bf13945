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

* folding sources: 12.5 times the bias's pfet diode, 250 uA, L = 1 for output resistance
xsrcp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=401 ps=401
xsrcn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=401 ps=401

* cascodes: L = 1 for gm ro near 80, widths for about 0.15 V of saturation voltage at 90 uA
xcpp outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=161 ps=161
xcpn outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=161 ps=161
xcnp outp vbnc nsp vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xcnn outn vbnc nsn vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.6 ps=48.6

* sinks: three fixed units and one device under CMFB control a side
xsnp1 nsp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsnp2 nsp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsnp3 nsp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsnn1 nsn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsnn2 nsn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsnn3 nsn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
* the control devices are short and sized to carry their share at cmc = vbn, which keeps the
* cmc node light for the SC CMFB and the output common mode near vcm
xscp nsp cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xscn nsn cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* cross-coupled followers, wide so that a source stays above its sink's headroom at 0.5 V out;
* two units of eight feed the folding node and six dump into vdd, which scales the fed-back current by 1/4
xfpa1 foldp outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpa2 foldp outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb1 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb2 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb3 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb4 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb5 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfpb6 vdd outn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfna1 foldn outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfna2 foldn outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb1 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb2 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb3 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb4 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb5 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfnb6 vdd outp sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* follower sinks: 1/8 of a unit, a few uA, so no DC flows through the string
xsfa sa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfb sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* triode gate bias: a replica follower from vcm sets the string's mid-point, and a saturated
* string device on top of it carries about 3 uA, so the string's overdrive is that device's,
* near 0.45 V, whatever its threshold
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
xgs vtg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
