Sampler alone: break-before-make of the DAC drivers, with the phases from the bench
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
vinp_src inp_src 0 1.3
vinn_src inn_src 0 0.5
rinp inp_src vinp 50
rinn inn_src vinn 50

* Phases of one conversion, as the clock generator times them, through 50 ohm with 0.2 ns edges:
* phi1 to 97 ns with the sampling instant at 96 ns, phi2 from 100 ns and phi2d from 101 ns, both to 197 ns
.param e = 0.2n
vphi1 sphi1 0 pwl(0 {vdd} 97n {vdd} {97n+e} 0 {203n-e} 0 203n {vdd})
vphi1b sphi1b 0 pwl(0 0 97n 0 {97n+e} {vdd} {203n-e} {vdd} 203n 0)
vphi1e sphi1e 0 pwl(0 {vdd} 96n {vdd} {96n+e} 0 {204n-e} 0 204n {vdd})
vphi1eb sphi1eb 0 pwl(0 0 96n 0 {96n+e} {vdd} {204n-e} {vdd} 204n 0)
vphi2 sphi2 0 pwl(0 0 100n 0 {100n+e} {vdd} 197n {vdd} {197n+e} 0)
vphi2b sphi2b 0 pwl(0 {vdd} 100n {vdd} {100n+e} 0 197n 0 {197n+e} {vdd})
vphi2d sphi2d 0 pwl(0 0 101n 0 {101n+e} {vdd} 197n {vdd} {197n+e} 0)
rphi1 sphi1 phi1 50
rphi1b sphi1b phi1b 50
rphi1e sphi1e phi1e 50
rphi1eb sphi1eb phi1eb 50
rphi2 sphi2 phi2 50
rphi2b sphi2b phi2b 50
rphi2d sphi2d phi2d 50

* Selects through kit buffers. At the start unit 0 asks for vrefp, unit 1 for vrefn and unit 2 for vcm.
* Unit 1 turns to vrefp just as phi2d rises, unit 0 goes from vrefp straight to vrefn and unit 2 from
* vcm to vrefp in mid-phase, unit 2 goes on to vrefn, and unit 0 returns to vrefp as phi2d falls.
vsdp0 sdp0 0 pwl(0 {vdd} 150n {vdd} {150n+e} 0 197n 0 {197n+e} {vdd})
vsdn0 sdn0 0 pwl(0 0 150n 0 {150n+e} {vdd} 197n {vdd} {197n+e} 0)
vsdp1 sdp1 0 pwl(0 0 101n 0 {101n+e} {vdd})
vsdn1 sdn1 0 pwl(0 {vdd} 101n {vdd} {101n+e} 0)
vsdp2 sdp2 0 pwl(0 0 150n 0 {150n+e} {vdd} 180n {vdd} {180n+e} 0)
vsdn2 sdn2 0 pwl(0 0 180n 0 {180n+e} {vdd})
xbdp0 sdp0 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_2
xbdn0 sdn0 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2
xbdp1 sdp1 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_2
xbdn1 sdn1 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbdp2 sdp2 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_2
xbdn2 sdn2 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2

xsampler vdd 0 vinp vinn vrefp vrefn vcm topp topn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b phi2d
+ dp2 dp1 dp0 dn2 dn1 dn0 sampler

* Estimated loads: the amplifier's input gates on the top plates, the next stage on the outputs
cgatep topp 0 50f
cgaten topn 0 50f
cnextp outp 0 0.6p
cnextn outn 0 0.6p

.control
set num_threads=1
save v(vdd) v(phi2d)
+ v(xsampler.hi0) v(xsampler.hib0) v(xsampler.mid0) v(xsampler.midb0) v(xsampler.lo0) v(xsampler.lob0)
+ v(xsampler.hi1) v(xsampler.hib1) v(xsampler.mid1) v(xsampler.midb1) v(xsampler.lo1) v(xsampler.lob1)
+ v(xsampler.hi2) v(xsampler.hib2) v(xsampler.mid2) v(xsampler.midb2) v(xsampler.lo2) v(xsampler.lob2)
tran 0.02n 230n 0 0.1n
let supply = v(vdd)[0]

* A channel conducts once its n gate passes 0.3 V or its p gate falls 0.3 V below the supply. No two
* channels of a unit may conduct together, none may conduct in phi1, and the selected ones must be on.
let on_level = 0.3
let off_level = supply - 0.3
let overlap = 0
let stray = 0
foreach unit 0 1 2
  let on_hi = (v(xsampler.hi$unit) gt on_level) or (v(xsampler.hib$unit) lt off_level)
  let on_mid = (v(xsampler.mid$unit) gt on_level) or (v(xsampler.midb$unit) lt off_level)
  let on_lo = (v(xsampler.lo$unit) gt on_level) or (v(xsampler.lob$unit) lt off_level)
  let overlap = overlap + vecmax(on_hi * on_mid + on_hi * on_lo + on_mid * on_lo)
  meas tran during_phi1 max on_hi from=5n to=96n
  let stray = stray + during_phi1
  meas tran during_phi1 max on_mid from=5n to=96n
  let stray = stray + during_phi1
  meas tran during_phi1 max on_lo from=5n to=96n
  let stray = stray + during_phi1
end

meas tran g1 find v(xsampler.hi0) at=130n
meas tran g2 find v(xsampler.hi1) at=130n
meas tran g3 find v(xsampler.mid2) at=130n
meas tran g4 find v(xsampler.lo0) at=170n
meas tran g5 find v(xsampler.hi1) at=170n
meas tran g6 find v(xsampler.hi2) at=170n
meas tran g7 find v(xsampler.lo0) at=195n
meas tran g8 find v(xsampler.hi1) at=195n
meas tran g9 find v(xsampler.lo2) at=195n
let missing = (g1 lt off_level) + (g2 lt off_level) + (g3 lt off_level) + (g4 lt off_level) + (g5 lt off_level)
let missing = missing + (g6 lt off_level) + (g7 lt off_level) + (g8 lt off_level) + (g9 lt off_level)
let bbm_ok = (overlap eq 0) and (stray eq 0) and (missing eq 0)
echo "dac_missing = $&missing"
echo "bbm_overlaps = $&overlap"
echo "dac_on_in_phi1 = $&stray"
echo "bbm_ok = $&bbm_ok"
.endc
.end
