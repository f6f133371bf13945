* Amplifier core: folded cascode with positive feedback, trim string and SC CMFB

.include ota.spice
.include trim.spice
.include cmfb.spice

.subckt core vdd vss inp inn outp outn vcm cmc phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc
xota vdd vss inp inn outp outn cmc sa sb vtg vcm vbn vbp vbnc vbpc ota
xtrim sa sb vtg t4 t3 t2 t1 t0 vss trim
xcmfb vdd vss outp outn vcm cmc vbn phi1 phi1b phi2 phi2b cmfb

* estimated wire loads
cwop outp vss 10f
cwon outn vss 10f
cwsa sa vss 5f
cwsb sb vss 5f
.ends
