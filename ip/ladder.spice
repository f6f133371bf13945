* Reference ladder for the sub-ADC thresholds

.subckt ladder vrefp vrefn vss r1 r2 r3 r4 r5 r6
* 16 equal res_high_po segments, 0p69 wide for matching. l=8 gives about
* 4.3 kohm a segment, 11.6 uA at tt and 13.0 uA at ff_hot (ladder_tb).
xs1 vrefn s1 vss sky130_fd_pr__res_high_po_0p69 l=8
xs2 s1 s2 vss sky130_fd_pr__res_high_po_0p69 l=8
xs3 s2 r1 vss sky130_fd_pr__res_high_po_0p69 l=8
xs4 r1 s4 vss sky130_fd_pr__res_high_po_0p69 l=8
xs5 s4 r2 vss sky130_fd_pr__res_high_po_0p69 l=8
xs6 r2 s6 vss sky130_fd_pr__res_high_po_0p69 l=8
xs7 s6 r3 vss sky130_fd_pr__res_high_po_0p69 l=8
xs8 r3 s8 vss sky130_fd_pr__res_high_po_0p69 l=8
xs9 s8 r4 vss sky130_fd_pr__res_high_po_0p69 l=8
xs10 r4 s10 vss sky130_fd_pr__res_high_po_0p69 l=8
xs11 s10 r5 vss sky130_fd_pr__res_high_po_0p69 l=8
xs12 r5 s12 vss sky130_fd_pr__res_high_po_0p69 l=8
xs13 s12 r6 vss sky130_fd_pr__res_high_po_0p69 l=8
xs14 r6 s14 vss sky130_fd_pr__res_high_po_0p69 l=8
xs15 s14 s15 vss sky130_fd_pr__res_high_po_0p69 l=8
xs16 s15 vrefp vss sky130_fd_pr__res_high_po_0p69 l=8

* Tap decoupling, about 2 pF each. Each tap feeds two comparator gates, and
* without these their kickback swung the middle tap by 389 mV during a
* decision (comparator_tb, tt). The drawn comparator decides more slowly than
* its schematic, so the kick on the taps weighs longer, and with 1 pF it pulled
* the +0.5 V threshold 9 mV inwards (comparator_offset, tt, no mismatch).
xc1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc2 r2 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc3 r3 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc4 r4 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc5 r5 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc6 r6 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends ladder
