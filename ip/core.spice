* Amplifier core: folded cascode with positive feedback, trim string and SC CMFB

.include ota.spice
.include trim.spice
.include cmfb.spice
.include gateshift.spice

.subckt core vdd vss inp inn outp outn vcm cmc tr tg phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc
xota vdd vss inp inn outp outn cmc sa sb tr vcr vcm vbn vbp vbnc vbpc ota
xtrim sa sb tg t4 t3 t2 t1 t0 vss trim
xcmfb vdd vss outp outn vcm cmc vcr phi1 phi1b phi2 phi2b cmfb
xshift vdd vss outp outn vcm tr tg phi1 phi1b phi2 phi2b gateshift

* differential load, which band-limits the amplifier's noise without loading the common-mode loop
xcload outp outn sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7

.ends
