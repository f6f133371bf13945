* Switched-capacitor common-mode feedback

.subckt cmfb_switch a b on onb vdd vss
* Low-Vt: near mid-rail at ss, 0 C and 1.71 V regular-Vt minimum switches are nearly off, and their
* resistance left a tail of 0.1 to 0.2 mV on small residues at the read instant; pfet at its least L
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt cmfb vdd vss outp outn vcm cmc vcr phi1 phi1b phi2 phi2b

* sense capacitors, 50 fF
xcsp outp cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn outn cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* refresh capacitors, charged to vcm - vcr in phi1 and shared in phi2. At 200 fF the loop keeps about
* 0.3 of its error a cycle, against 0.58 at 50 fF, which took 11 to 12 cycles to start up
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs1 rtp vcm phi1 phi1b vdd vss cmfb_switch
xs2 rbp vcr phi1 phi1b vdd vss cmfb_switch
xs3 rtp outp phi2 phi2b vdd vss cmfb_switch
xs4 rbp cmc phi2 phi2b vdd vss cmfb_switch
xs5 rtn vcm phi1 phi1b vdd vss cmfb_switch
xs6 rbn vcr phi1 phi1b vdd vss cmfb_switch
xs7 rtn outn phi2 phi2b vdd vss cmfb_switch
xs8 rbn cmc phi2 phi2b vdd vss cmfb_switch
.ends
