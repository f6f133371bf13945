Sampler switches: unit capacitance, tracking and break-before-make
.option scale=1e-6

* Supply, references and input through their source impedances
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vp ref_hi 0 1.3
rp ref_hi vrefp 20
vn ref_lo 0 0.5
rn ref_lo vrefn 20
vc ref_cm 0 0.9
rc ref_cm vcm 20

* A 0.4 V step a side at 10 ns, early in phi1
vinp_src inp_src 0 pwl(0 0.9 10n 0.9 10.2n 1.3)
vinn_src inn_src 0 pwl(0 0.9 10n 0.9 10.2n 0.5)
rinp inp_src vinp 50
rinn inn_src vinn 50

* Phases from the clock generator. The clock starts low, so the run opens in
* phi2 with phi2d high; phi1 begins at 5 ns and the sampling instant follows
* the falling edge at 105 ns.
vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 99.8n 200n)
rclk clk_src clk 50
xclkgen vdd 0 clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d strobe latch clkgen
cstrobe strobe 0 60f
clatch latch 0 10f

* Selects through kit buffers. At the start, unit 0 is at vrefp, unit 1 at
* vrefn and unit 2 at vcm. Changes land on phi2d's rising edge (unit 1 to
* vrefp), in mid-phase (unit 0 from vrefp straight to vrefn, unit 2 from vcm
* to vrefp and later to vrefn) and on phi2d's falling edge.
vsdp0 sdp0 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 205n 0 205.2n {vdd})
vsdn0 sdn0 0 pwl(0 0 150n 0 150.2n {vdd} 205n {vdd} 205.2n 0)
vsdp1 sdp1 0 pwl(0 0 109.5n 0 109.7n {vdd})
vsdn1 sdn1 0 pwl(0 {vdd} 109.5n {vdd} 109.7n 0)
vsdp2 sdp2 0 pwl(0 0 150n 0 150.2n {vdd} 180n {vdd} 180.2n 0)
vsdn2 sdn2 0 pwl(0 0 180n 0 180.2n {vdd})
xbdp0 sdp0 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_2
xbdn0 sdn0 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2
xbdp1 sdp1 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_2
xbdn1 sdn1 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbdp2 sdp2 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_2
xbdn2 sdn2 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2

xsampler vdd 0 vinp vinn vrefp vrefn vcm topp topn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b phi2d
+ dp2 dp1 dp0 dn2 dn1 dn0 sampler

* Estimated loads: the amplifier's input gates on the top plates, and the
* next stage's 0.6 pF on the outputs
cgatep topp 0 50f
cgaten topn 0 50f
cnextp outp 0 0.6p
cnextn outn 0 0.6p

* Test sources for the capacitance measurement. They hold the top plates and
* the outputs in the operating point and are cut off before the transient.
vtopp_src topp_src 0 dc 0.9 ac 1
rtopp topp_src topp 1
vtopn_src topn_src 0 0.9
rtopn topn_src topn 1
voutp_src outp_src 0 0.9
routp outp_src outp 1
voutn_src outn_src 0 0.9
routn outn_src outn 1

.control
set num_threads=1
* Capacitance in phi2 at 1 MHz: unit 0 returns its current through vrefp,
* unit 1 through vrefn, unit 2 through vcm and unit 3 through the output
op
let supply = v(vdd)
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_unit0_ff = abs(imag(i(vp))) / omega * 1e15
let c_unit1_ff = abs(imag(i(vn))) / omega * 1e15
let c_unit2_ff = abs(imag(i(vc))) / omega * 1e15
let c_unit3_ff = abs(imag(i(voutp_src))) / omega * 1e15
let c_total_ff = abs(imag(i(vtopp_src))) / omega * 1e15
* The top plate's parasitic includes the 50 fF estimate of the amplifier's gates
let cp_top_ff = c_total_ff - c_unit0_ff - c_unit1_ff - c_unit2_ff - c_unit3_ff
echo "c_unit0_ff = $&c_unit0_ff"
echo "c_unit1_ff = $&c_unit1_ff"
echo "c_unit2_ff = $&c_unit2_ff"
echo "c_unit3_ff = $&c_unit3_ff"
let cp_switch_ff = cp_top_ff - 50
echo "cp_top_ff = $&cp_top_ff"
echo "cp_switch_ff = $&cp_switch_ff"

alter rtopp = 1e12
alter rtopn = 1e12
alter routp = 1e12
alter routn = 1e12
save v(vdd) v(inp_src) v(inn_src) v(vcm) v(topp) v(topn) v(phi1e) v(phi2d)
+ v(xsampler.bp0) v(xsampler.bp1) v(xsampler.bp2) v(xsampler.bp3)
+ v(xsampler.bn0) v(xsampler.bn1) v(xsampler.bn2) v(xsampler.bn3)
+ v(xsampler.hi0) v(xsampler.hib0) v(xsampler.mid0) v(xsampler.midb0) v(xsampler.lo0) v(xsampler.lob0)
+ v(xsampler.hi1) v(xsampler.hib1) v(xsampler.mid1) v(xsampler.midb1) v(xsampler.lo1) v(xsampler.lob1)
+ v(xsampler.hi2) v(xsampler.hib2) v(xsampler.mid2) v(xsampler.midb2) v(xsampler.lo2) v(xsampler.lob2)
* A largest step of 0.2 ns in place of the 0.02 ns that the step argument alone forces; every
* figure but track_settle_ns (0.02 ns earlier) matched the 0.02 ns run at tt.
tran 0.02n 230n 0 0.2n
let supply = v(vdd)[0]
let half = 0.5 * supply

* Tracking error at the sampling instant: each bottom plate against its
* source, and the top plate against vcm, as both set the sampled charge.
* It is read 0.5 ns ahead of phi1e's mid-swing, as the clock edges that
* lead up to the sampling instant disturb vcm by a few mV within that time,
* which is charge injection and not tracking.
meas tran t_edge when v(phi1e)=$&half fall=1 td=100n
let t_sample = t_edge - 0.5e-9
let worst = 0
foreach unit 0 1 2 3
  meas tran bottom_p find v(xsampler.bp$unit) at=$&t_sample
  meas tran bottom_n find v(xsampler.bn$unit) at=$&t_sample
  meas tran source_p find v(inp_src) at=$&t_sample
  meas tran source_n find v(inn_src) at=$&t_sample
  let error_p = abs(source_p - bottom_p)
  let error_n = abs(source_n - bottom_n)
  if error_p gt worst
    let worst = error_p
  end
  if error_n gt worst
    let worst = error_n
  end
end
meas tran top_p find v(topp) at=$&t_sample
meas tran top_n find v(topn) at=$&t_sample
meas tran common find v(vcm) at=$&t_sample
let top_err_uv = abs(top_p - common) * 1e6
if abs(top_n - common) * 1e6 gt top_err_uv
  let top_err_uv = abs(top_n - common) * 1e6
end
let bottom_err_uv = worst * 1e6
let track_err_uv = bottom_err_uv + top_err_uv
echo "bottom_err_uv = $&bottom_err_uv"
echo "top_err_uv = $&top_err_uv"
echo "track_err_uv = $&track_err_uv"

* Time from the step until unit 0's charge error stays below 100 uV
* (a quarter LSB at 12 bits)
let charge_error = abs(v(inp_src) - v(xsampler.bp0)) + abs(v(topp) - v(vcm))
meas tran t_settled when charge_error=1e-4 fall=last from=10n to=$&t_sample
let track_settle_ns = t_settled * 1e9 - 10
echo "track_settle_ns = $&track_settle_ns"

* Break-before-make: a channel conducts once its n gate passes 0.3 V or its
* p gate falls 0.3 V below the supply. No two channels of a unit may conduct
* together, and none may conduct while phi2d is low in phi1 (10 to 100 ns).
let on_level = 0.3
let off_level = supply - 0.3
let overlap = 0
let stray = 0
foreach unit 0 1 2
  let on_hi = (v(xsampler.hi$unit) gt on_level) or (v(xsampler.hib$unit) lt off_level)
  let on_mid = (v(xsampler.mid$unit) gt on_level) or (v(xsampler.midb$unit) lt off_level)
  let on_lo = (v(xsampler.lo$unit) gt on_level) or (v(xsampler.lob$unit) lt off_level)
  let both = on_hi * on_mid + on_hi * on_lo + on_mid * on_lo
  let overlap = overlap + vecmax(both)
  let any_on = on_hi + on_mid + on_lo
  meas tran during_phi1 max any_on from=10n to=100n
  let stray = stray + during_phi1
end

* The selected channels must also be on, so that a dead driver cannot pass
meas tran g1 find v(xsampler.hi0) at=130n
meas tran g2 find v(xsampler.hi1) at=130n
meas tran g3 find v(xsampler.mid2) at=130n
meas tran g4 find v(xsampler.lo0) at=170n
meas tran g5 find v(xsampler.hi1) at=170n
meas tran g6 find v(xsampler.hi2) at=170n
meas tran g7 find v(xsampler.lo0) at=195n
meas tran g8 find v(xsampler.hi1) at=195n
meas tran g9 find v(xsampler.lo2) at=195n
let gates = vector(9)
let gates[0] = g1
let gates[1] = g2
let gates[2] = g3
let gates[3] = g4
let gates[4] = g5
let gates[5] = g6
let gates[6] = g7
let gates[7] = g8
let gates[8] = g9
let missing = 9 * mean(gates lt off_level)
let bbm_ok = (overlap eq 0) and (stray eq 0) and (missing eq 0)
echo "dac_missing = $&missing"
echo "bbm_overlaps = $&overlap"
echo "dac_on_in_phi1 = $&stray"
echo "bbm_ok = $&bbm_ok"
.endc
.end
