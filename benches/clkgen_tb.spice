Clock generator phases, gaps and widths
.option scale=1e-6

* Supply and clock
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 99.8n 200n)
rclk clk_src clk 50

xclkgen vdd 0 clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d strobe latch clkgen

* Estimated loads: switch gates of the sampler, six comparators' strobe inputs
* (about 20 fF of extracted wiring and an estimated 14 fF of gates each), one
* logic input, and wiring
cphi1 phi1 0 200f
cphi1b phi1b 0 200f
cphi1e phi1e 0 25f
cphi1eb phi1eb 0 25f
cphi2 phi2 0 150f
cphi2b phi2b 0 150f
cphi2d phi2d 0 40f
cstrobe strobe 0 200f
clatch latch 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(phi2d) v(strobe) v(latch) i(vsupply)
tran 0.05n 610n
let supply = v(vdd)[0]
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply

* Second cycle: clock falls at 305 ns and rises again at 405 ns
meas tran e_fall when v(phi1e)=$&low fall=1 td=300n
meas tran eb_rise when v(phi1eb)=$&high rise=1 td=300n
meas tran s_rise when v(strobe)=$&low rise=1 td=300n
meas tran p1_fall when v(phi1)=$&low fall=1 td=300n
meas tran p1b_rise when v(phi1b)=$&high rise=1 td=300n
meas tran p2_rise when v(phi2)=$&low rise=1 td=300n
meas tran p2b_fall when v(phi2b)=$&high fall=1 td=300n
meas tran p2_fall when v(phi2)=$&low fall=1 td=300n
meas tran p2b_rise when v(phi2b)=$&high rise=1 td=300n
meas tran p2d_fall when v(phi2d)=$&low fall=1 td=300n
meas tran s_fall when v(strobe)=$&low fall=1 td=300n
meas tran p1_rise when v(phi1)=$&low rise=1 td=400n
meas tran p1b_fall when v(phi1b)=$&high fall=1 td=400n
meas tran e_rise when v(phi1e)=$&low rise=1 td=400n
meas tran eb_fall when v(phi1eb)=$&high fall=1 td=400n

* Mid-swing edges for the sequence and the widths
meas tran e_mid when v(phi1e)=$&half fall=1 td=300n
meas tran p1_mid when v(phi1)=$&half fall=1 td=300n
meas tran s_mid when v(strobe)=$&half rise=1 td=300n
meas tran l_mid when v(latch)=$&half rise=1 td=300n
meas tran p2_mid when v(phi2)=$&half rise=1 td=300n
meas tran p2d_mid when v(phi2d)=$&half rise=1 td=300n
meas tran p2_end when v(phi2)=$&half fall=1 td=300n
meas tran p1_start when v(phi1)=$&half rise=1 td=200n
meas tran power avg i(vsupply) from=205n to=605n

* Both devices of a switch count: phi1e is low once phi1eb is high too
let e_off = e_fall
if eb_rise gt e_fall
  let e_off = eb_rise
end
let phi1e_to_strobe_ns = (s_rise - e_off) * 1e9

let p1_off = p1_fall
if p1b_rise gt p1_fall
  let p1_off = p1b_rise
end
let p2_on = p2_rise
if p2b_fall lt p2_rise
  let p2_on = p2b_fall
end
let phi1_to_phi2_ns = (p2_on - p1_off) * 1e9

let p2_off = p2_fall
if p2b_rise gt p2_off
  let p2_off = p2b_rise
end
if p2d_fall gt p2_off
  let p2_off = p2d_fall
end
let p1_on = p1_rise
if p1b_fall lt p1_on
  let p1_on = p1b_fall
end
if e_rise lt p1_on
  let p1_on = e_rise
end
if eb_fall lt p1_on
  let p1_on = eb_fall
end
let phi2_to_phi1_ns = (p1_on - p2_off) * 1e9
let strobe_reset_ns = (e_rise - s_fall) * 1e9

let phi1_width_ns = (p1_mid - p1_start) * 1e9
let phi2_width_ns = (p2_end - p2_mid) * 1e9
let phi1_after_phi1e_ns = (p1_mid - e_mid) * 1e9
let latch_after_strobe_ns = (l_mid - s_mid) * 1e9
let phi2_after_latch_ns = (p2_mid - l_mid) * 1e9
let phi2d_after_phi2_ns = (p2d_mid - p2_mid) * 1e9
let power_uw = -power * supply * 1e6

echo "phi1e_to_strobe_ns = $&phi1e_to_strobe_ns"
echo "phi1_to_phi2_ns = $&phi1_to_phi2_ns"
echo "phi2_to_phi1_ns = $&phi2_to_phi1_ns"
echo "phi1_width_ns = $&phi1_width_ns"
echo "phi2_width_ns = $&phi2_width_ns"
echo "phi1_after_phi1e_ns = $&phi1_after_phi1e_ns"
echo "latch_after_strobe_ns = $&latch_after_strobe_ns"
echo "phi2_after_latch_ns = $&phi2_after_latch_ns"
echo "phi2d_after_phi2_ns = $&phi2d_after_phi2_ns"
echo "strobe_reset_ns = $&strobe_reset_ns"
echo "power_uw = $&power_uw"
.endc
.end
