Comparator offset at the +0.5 V threshold, by successive approximation over strobe cycles
.option scale=1e-6

* Gear integration: trapezoidal steps ring on the 50 ohm input nodes and moved
* the flip point by several mV.
.option method=gear

.param threshold=0.5 window=0.064 period=200n

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* References through 20 ohm, and the ladder of the stage
vp ref_hi 0 1.3
rp ref_hi vrefp 20
vn ref_lo 0 0.5
rn ref_lo vrefn 20
xladder vrefp vrefn 0 r1 r2 r3 r4 r5 r6 ladder

* Strobe from a kit clock buffer, low at the operating point so that the run
* starts in reset, and rising 1 ns after the sampling instant as in the stage
vclk clk_src 0 pulse(0 {vdd} {period/2 + 1n} 0.2n 0.2n {period/2 - 1.2n} {period})
rclk clk_src clk 50
xstrobe clk 0 0 vdd vdd strobe sky130_fd_sc_hd__clkbuf_8

* Search. After decision k the input moves by window/2^(k+1), down after a high
* decision and up after a low one, 10 to 20 ns after the sampling instant.
* The bench integrates these steps on a 1 F capacitor.
.func cycle(t) {floor(t/period)}
vmove move 0 pulse(0 1 {period/2 + 10n} 1n 1n 8n {period})
bsearch 0 offset i = v(move)*(v(q5) > v(vdd)/2 ? -1 : 1)*window/2^(cycle(time) + 1)/9n
csearch offset 0 1
.ic v(offset)=0
bvinp inp_src 0 v = 0.9 + 0.5*(threshold + v(offset))
bvinn inn_src 0 v = 0.9 - 0.5*(threshold + v(offset))
rinp inp_src inp 50
rinn inn_src inn 50

* The comparator under test and its five neighbours on the taps
xcmp5 vdd 0 inp inn r6 r1 strobe q5 comparator
xcmp0 vdd 0 inp inn r1 r6 strobe q0 comparator
xcmp1 vdd 0 inp inn r2 r5 strobe q1 comparator
xcmp2 vdd 0 inp inn r3 r4 strobe q2 comparator
xcmp3 vdd 0 inp inn r4 r3 strobe q3 comparator
xcmp4 vdd 0 inp inn r5 r2 strobe q4 comparator

* Estimated loads: a logic input and its wire
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f

.control
set num_threads=1
save v(q5) v(r6) v(r1) v(vdd) v(inp) v(inn)
tran 0.1n 2.12u 0 5n
let vindiff = v(inp) - v(inn)

* One record a decision: the input and the taps 2 ns ahead of the strobe, and
* the decision once latched
let half = v(vdd)[0]/2
echo "threshold_v = 0.5"
echo "decisions = 10"
let k = 0
while k lt 10
  let sample = k*200n + 99n
  let read = k*200n + 109n
  meas tran input find vindiff at=$&sample
  meas tran tap_high find v(r6) at=$&sample
  meas tran tap_low find v(r1) at=$&sample
  meas tran decided find v(q5) at=$&read
  let taps = tap_high - tap_low
  let high = decided gt half
  echo "decision $&k $&input $&taps $&high"
  let k = k + 1
end
.endc
.end
