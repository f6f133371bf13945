* First pipeline stage: leaves wired together, with the decision logic in d_cosim

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include routes.spice

.subckt mdac vdd vss vinp vinn vrefp vrefn vcm clk ibias t4 t3 t2 t1 t0 rst_n outp outn code2 code1 code0
+ phi2 phi2b

* Clock and bias
xclk vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d strobe latch clkgen
xbias vdd vss ibias vbn vbp vbnc vbpc bias

* Sub-ADC, thresholds -0.5, -0.3, -0.1, +0.1, +0.3, +0.5 V
xladder vrefp vrefn vss r1 r2 r3 r4 r5 r6 ladder
xcmp0 vdd vss vinp vinn r1 r6 strobe q0 comparator
xcmp1 vdd vss vinp vinn r2 r5 strobe q1 comparator
xcmp2 vdd vss vinp vinn r3 r4 strobe q2 comparator
xcmp3 vdd vss vinp vinn r4 r3 strobe q3 comparator
xcmp4 vdd vss vinp vinn r5 r2 strobe q4 comparator
xcmp5 vdd vss vinp vinn r6 r1 strobe q5 comparator

* MDAC. The top plate that carries outp's feedback unit goes to the inverting input.
xsampler vdd vss vinp vinn vrefp vrefn vcm topp topn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b phi2d
+ dp2 dp1 dp0 dn2 dn1 dn0 sampler
xcore vdd vss topn topp outp outn vcm cmc tr tg phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc core

* Routes between the sampler and the core, which lie in neither extraction: an estimate
xroutes topp topn outp outn vss sampler_core_routes

* Decision logic. The first node of a d_cosim vector is its MSB.
ain [rst_n latch q5 q4 q3 q2 q1 q0] [d_rst_n d_latch d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
alogic [d_rst_n d_latch d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [d_code2 d_code1 d_code0 d_dn2 d_dn1 d_dn0 d_dp2 d_dp1 d_dp0] logic_cosim
.model logic_cosim d_cosim(simulation="$ROOT/build/cosim/mdac_cosim.so" delay=100p)
aout [d_code2 d_code1 d_code0 d_dn2 d_dn1 d_dn0 d_dp2 d_dp1 d_dp0]
+ [l_code2 l_code1 l_code0 l_dn2 l_dn1 l_dn0 l_dp2 l_dp1 l_dp0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* Logic outputs through kit buffers, so no bridge drives a switch
xbcode2 l_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbcode1 l_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbcode0 l_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbdn2 l_dn2 vss vss vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbdn1 l_dn1 vss vss vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbdn0 l_dn0 vss vss vdd vdd dn0 sky130_fd_sc_hd__buf_2
xbdp2 l_dp2 vss vss vdd vdd dp2 sky130_fd_sc_hd__buf_2
xbdp1 l_dp1 vss vss vdd vdd dp1 sky130_fd_sc_hd__buf_2
xbdp0 l_dp0 vss vss vdd vdd dp0 sky130_fd_sc_hd__buf_2

* Estimated wire loads of the routes between cells: the decisions (each with a logic input),
* the selects and the code
cwq0 q0 vss 10f
cwq1 q1 vss 10f
cwq2 q2 vss 10f
cwq3 q3 vss 10f
cwq4 q4 vss 10f
cwq5 q5 vss 10f
cwdp2 dp2 vss 10f
cwdp1 dp1 vss 10f
cwdp0 dp0 vss 10f
cwdn2 dn2 vss 10f
cwdn1 dn1 vss 10f
cwdn0 dn0 vss 10f
cwcode2 code2 vss 10f
cwcode1 code1 vss 10f
cwcode0 code0 vss 10f
.ends mdac
