* Bench fixtures shared by the stage decks

.include ../ip/routes.spice

* next stage: 0.6 pF a side behind a transmission gate that tracks in phi2, low-Vt like this stage's sampler
.subckt next_stage vdd vss in vcm phi2 phi2b
XMN in phi2 hold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP in phi2b hold vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC hold vcm sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
.ends

* references as a buffer drives them, 20 ohm each
.subckt references vrefp vrefn vcm
Vrp rp 0 1.3
Rrp rp vrefp 20
Vrn rn 0 0.5
Rrn rn vrefn 20
Vcm cm 0 0.9
Rcm cm vcm 20
.ends

* trim pins, 0 V or vdd through 1 kohm, from the committed table
.subckt trim_pins t4 t3 t2 t1 t0
Vt4 s4 0 {trim_b4*vdd}
Rt4 s4 t4 1k
Vt3 s3 0 {trim_b3*vdd}
Rt3 s3 t3 1k
Vt2 s2 0 {trim_b2*vdd}
Rt2 s2 t2 1k
Vt1 s1 0 {trim_b1*vdd}
Rt1 s1 t1 1k
Vt0 s0 0 {trim_b0*vdd}
Rt0 s0 t0 1k
.ends

* The stage held in its amplify phase for AC and noise: bias, sampler and core with static phases,
* selects at D = 0, the next stage tracking. The high phases come from vdd through 50 ohm, so a supply
* tone reaches the switches as it would through the clock drivers. DC comes from servos that are open
* above a few hertz: 1 GH from each output to its summing node, and 1 Tohm into cmc from a
* transconductor on 1 F, so the CMFB's capacitors still close the common-mode loop.
* A 1 GH inductor into cmc, as in the stability bench, left the AC solution lopsided between the
* halves and read the output noise 8% high, so cmc takes its DC through a resistor.
.subckt amplify_phase vdd vss vrefp vrefn vcm ibias outp outn topp topn
Rp1 vss phi1 50
Rp1b vdd phi1b 50
Rp1e vss phi1e 50
Rp1eb vdd phi1eb 50
Rp2 vdd phi2 50
Rp2b vss phi2b 50
Rp2d vdd phi2d 50
Xtrim t4 t3 t2 t1 t0 trim_pins
Xbias vdd vss ibias vbn vbp vbnc vbpc bias
Xsampler vdd vss vcm vcm vrefp vrefn vcm topp topn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b phi2d
+ vss vss vss vss vss vss sampler
Xcore vdd vss topn topp outp outn vcm cmc tr tg phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc core
Xroutes topp topn outp outn vss sampler_core_routes
Lsvp outp topp 1G
Ltg tr tg 1G
Lsvn outn topn 1G
Gcm 0 cms value={1e-6*(v(outp) + v(outn) - 2*v(vcm))}
Ccm cms 0 1
Rcm cms 0 1e12
Rcmc cms cmc 1e12
Xnextp vdd vss outp vcm phi2 phi2b next_stage
Xnextn vdd vss outn vcm phi2 phi2b next_stage
.ends
