* Switched-capacitor level shift that drives the trim string's gate from the outputs' common mode

.subckt gateshift_switch a b on onb vdd vss
* Low-Vt: near mid-rail at ss, 0 C and 1.71 V regular-Vt minimum switches are nearly off, and their
* resistance left a tail of 0.1 to 0.2 mV on small residues at the read instant; pfet at its least L
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt gateshift vdd vss outp outn vcm tr tg phi1 phi1b phi2 phi2b

* Shift capacitors, charged to vcm - tr in phi1 and hung between each output and tg in phi2, so tg
* settles at tr plus the outputs' common-mode error. 100 fF each against about 0.25 pF of string
* gates moves tg most of the way in one cycle, and the pair loads each output by 100 fF.
xcsp stp sbp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcsn stn sbn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xs1 stp vcm phi1 phi1b vdd vss gateshift_switch
xs2 sbp tr phi1 phi1b vdd vss gateshift_switch
xs3 stp outp phi2 phi2b vdd vss gateshift_switch
xs4 sbp tg phi2 phi2b vdd vss gateshift_switch
xs5 stn vcm phi1 phi1b vdd vss gateshift_switch
xs6 sbn tr phi1 phi1b vdd vss gateshift_switch
xs7 stn outn phi2 phi2b vdd vss gateshift_switch
xs8 sbn tg phi2 phi2b vdd vss gateshift_switch
.ends
