* Positive-feedback folded cascode amplifier without its trim string and CMFB

.subckt ota vdd vss inp inn outp outn cmc sa sb tr vcr vcm vbn vbp vbnc vbpc

* tail: 30 units of the bias's 20 uA diode, about 540 uA at the tail's low drain voltage
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail9 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail10 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail11 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail12 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail13 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail14 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail15 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail16 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail17 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail18 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail19 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail20 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail21 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail22 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail23 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail24 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail25 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail26 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail27 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail28 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail29 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail30 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair: low Vt keeps the tail above its saturation voltage at 0.9 V in. Three 13/0.5 fingers
* a side run near weak inversion for gm/Id, while keeping the summing node's share of Cp small
xinp1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xinp2 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xinp3 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xinn1 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xinn2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xinn3 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58

* folding sources: 36 fingers of 24/2 a side, 18 times the bias's 48/2 pfet diode, about 335 uA.
* L = 2 halves their output conductance, and the bias's replica leaves them about 0.2 V
xsrcp1 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp2 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp3 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp5 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp6 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp7 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp8 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp9 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp10 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp11 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp12 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp13 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp14 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp15 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp16 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp17 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp18 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp19 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp20 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp21 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp22 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp23 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp24 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp25 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp26 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp27 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp28 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp29 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp30 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp31 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp32 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp33 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp34 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp35 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcp36 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn1 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn2 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn3 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn4 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn5 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn6 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn7 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn8 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn9 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn10 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn11 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn12 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn13 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn14 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn15 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn16 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn17 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn18 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn19 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn20 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn21 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn22 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn23 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn24 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn25 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn26 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn27 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn28 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn29 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn30 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn31 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn32 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn33 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn34 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn35 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrcn36 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* cascodes carry about 60 uA. Their output conductance rises steeply near saturation and the
* feedback pair cancels it at one output level only, so they are wide for a low saturation voltage,
* and the P cascodes are 1.5 um long for output resistance at 1.3 V out and 1.71 V. The N cascodes
* are 2 um long (six fingers of 16/2 a side, 16 um wide so that every diffusion keeps within 15 um of
* a substrate tap) for their output resistance at 0.5 V out and 85 C, where 1 um left gain_swing short
xcpp1 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpp2 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpp3 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpp4 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpp5 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpp6 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpp7 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpp8 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpp9 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpn1 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpn2 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpn3 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpn4 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpn5 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpn6 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpn7 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpn8 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcpn9 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcnp1 outp vbnc nsp vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcnp2 outp vbnc nsp vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcnp3 outp vbnc nsp vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcnp4 outp vbnc nsp vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcnp5 outp vbnc nsp vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcnp6 outp vbnc nsp vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcnn1 outn vbnc nsn vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcnn2 outn vbnc nsn vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcnn3 outn vbnc nsn vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcnn4 outn vbnc nsn vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcnn5 outn vbnc nsn vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcnn6 outn vbnc nsn vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sinks: six fixed units and six under CMFB control a side, 4/2 like the reference's
xsnp1 nsp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnp2 nsp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnp3 nsp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnp4 nsp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnp5 nsp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnp6 nsp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscp1 nsp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscp2 nsp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscp3 nsp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscp4 nsp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscp5 nsp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscp6 nsp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn1 nsn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn2 nsn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn3 nsn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn4 nsn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn5 nsn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn6 nsn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscn1 nsn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscn2 nsn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscn3 nsn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscn4 nsn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscn5 nsn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscn6 nsn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled followers, wide so that a source stays above its sink's headroom at 0.5 V out;
* one unit of eight feeds the folding node and seven dump into vdd, which scales the fed-back current
* by 1/8, so the string can be short and its distributed RC fast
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

* reference of the string's gate shift: a replica follower from vcm sets the string's mid-point,
* and a saturated string device on top of it carries about 3.3 uA, so the string's overdrive is
* that device's, near 0.49 V, whatever its threshold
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
xgd tr tr rmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgs tr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6


* CMFB reference: a third of one half at balance, finger for finger, with the same drops on every
* device, ending in a cascoded diode on the control sinks. vcr is where cmc must sit for the outputs
* to be at vcm, so the ratio errors of the bias mirrors do not reach the output common mode.
xrsrc1 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsrc2 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsrc3 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsrc4 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsrc5 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsrc6 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsrc7 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsrc8 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsrc9 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsrc10 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsrc11 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsrc12 rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrcp1 vcr vbpc rf vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xrcp2 vcr vbpc rf vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xrcp3 vcr vbpc rf vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xrin rf vcm rt vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xrtail1 rt vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrtail2 rt vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrtail3 rt vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrtail4 rt vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrtail5 rt vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrcn1 vcr vbnc rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrcn2 vcr vbnc rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsn1 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsn2 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsc1 rs vcr vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsc2 rs vcr vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
