Six comparators on the ladder at 5 mV overdrive
.option scale=1e-6

* Gear integration: trapezoidal steps ring on the 50 ohm input nodes, whose
* time constant is a few ps, and that ringing moved decisions by several mV.
.option method=gear

* Supplies. The comparators have their own source so that their power is seen alone.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vcomp comp_src 0 {vdd}
rcomp comp_src vddc 0.5

* References through 20 ohm, as a buffer would drive them
vp ref_hi 0 1.3
rp ref_hi vrefp 20
vn ref_lo 0 0.5
rn ref_lo vrefn 20
xladder vrefp vrefn 0 r1 r2 r3 r4 r5 r6 ladder

* Input through 50 ohm a side. The first decision after the operating point is
* 5 mV above the +0.5 V threshold. Each pair of cycles after it puts the input
* 5 mV below, then 5 mV above one threshold, and the last cycle drops below
* +0.5 V again.
vinp_src inp_src 0 pwl(0 1.1525 205n 1.1525 206n 0.6475 405n 0.6475 406n 0.6525 605n 0.6525 606n 0.7475 805n 0.7475 806n 0.7525
+ 1005n 0.7525 1006n 0.8475 1205n 0.8475 1206n 0.8525 1405n 0.8525 1406n 0.9475 1605n 0.9475 1606n 0.9525
+ 1805n 0.9525 1806n 1.0475 2005n 1.0475 2006n 1.0525 2205n 1.0525 2206n 1.1475 2405n 1.1475 2406n 1.1525
+ 2605n 1.1525 2606n 1.1475)
vinn_src inn_src 0 pwl(0 0.6475 205n 0.6475 206n 1.1525 405n 1.1525 406n 1.1475 605n 1.1475 606n 1.0525 805n 1.0525 806n 1.0475
+ 1005n 1.0475 1006n 0.9525 1205n 0.9525 1206n 0.9475 1405n 0.9475 1406n 0.8525 1605n 0.8525 1606n 0.8475
+ 1805n 0.8475 1806n 0.7525 2005n 0.7525 2006n 0.7475 2205n 0.7475 2206n 0.6525 2405n 0.6525 2406n 0.6475
+ 2605n 0.6475 2606n 0.6525)
rinp inp_src inp 50
rinn inn_src inn 50

* Strobe at 5 MHz, high for the second half of each cycle, through the
* output resistance of a clock driver
vstrobe strobe_src 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.8n 200n)
rstrobe strobe_src strobe 100

* Thresholds -0.5, -0.3, -0.1, +0.1, +0.3, +0.5 V
xcomp1 vddc 0 inp inn r1 r6 strobe q1 comparator
xcomp2 vddc 0 inp inn r2 r5 strobe q2 comparator
xcomp3 vddc 0 inp inn r3 r4 strobe q3 comparator
xcomp4 vddc 0 inp inn r4 r3 strobe q4 comparator
xcomp5 vddc 0 inp inn r5 r2 strobe q5 comparator
xcomp6 vddc 0 inp inn r6 r1 strobe q6 comparator

* Estimated loads: a logic input and its wire
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(strobe) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) i(vcomp) i(vp)
* The step argument pins the largest step to 0.05 ns. A largest step of 0.5 or 0.1 ns, seven or two
* times faster, lost a 5 mV decision at ss_cold and at ff_hot.
tran 0.05n 2800n
let supply = v(vdd)[0]
let half = 0.5 * supply
* Differential input of each cycle, from the positive side's level
compose level values 1.1525 0.6475 0.6525 0.7475 0.7525 0.8475 0.8525 0.9475 0.9525 1.0475 1.0525 1.1475 1.1525 1.1475
let vin = 2 * (level - 0.9)

* Thresholds from the taps, once they have settled
meas tran tap1 find v(r1) at=195n
meas tran tap2 find v(r2) at=195n
meas tran tap3 find v(r3) at=195n
meas tran tap4 find v(r4) at=195n
meas tran tap5 find v(r5) at=195n
meas tran tap6 find v(r6) at=195n
let threshold = vector(6)
let threshold[0] = tap1 - tap6
let threshold[1] = tap2 - tap5
let threshold[2] = tap3 - tap4
let threshold[3] = tap4 - tap3
let threshold[4] = tap5 - tap2
let threshold[5] = tap6 - tap1

* Every decision of every cycle, read before the strobe falls
let wrong = 0
let cycle = 0
while cycle lt 14
  let sample_time = cycle * 200e-9 + 195e-9
  let input = vin[cycle]
  let index = 0
  foreach j 1 2 3 4 5 6
    meas tran qnow find v(q$j) at=$&sample_time
    let expected = input gt threshold[index]
    let decided = qnow gt half
    if expected ne decided
      let wrong = wrong + 1
      echo "wrong decision: cycle $&cycle comparator $j"
    end
    let index = index + 1
  end
  let cycle = cycle + 1
end
let decision_ok = wrong eq 0
echo "wrong_decisions = $&wrong"
echo "decision_ok = $&decision_ok"

* Strobe to q at 5 mV overdrive: each comparator rising, and the last one falling
let worst = 0
let cycle = 2
foreach j 1 2 3 4 5 6
  let start = cycle * 200e-9 + 99e-9
  meas tran t_strobe when v(strobe)=$&half rise=1 td=$&start
  meas tran t_q when v(q$j)=$&half rise=1 td=$&start
  let delay = t_q - t_strobe
  if delay gt worst
    let worst = delay
  end
  let cycle = cycle + 2
end
meas tran t_strobe when v(strobe)=$&half rise=1 td=2699n
meas tran t_q when v(q6)=$&half fall=1 td=2699n
let delay = t_q - t_strobe
if delay gt worst
  let worst = delay
end
let delay_ns = worst * 1e9
echo "delay_ns = $&delay_ns"

* Kickback at the middle tap and on the input, largest swing after a strobe edge
meas tran tap_min min v(r3) from=1499n to=1520n
meas tran tap_max max v(r3) from=1499n to=1520n
meas tran in_min min v(inp) from=1499n to=1520n
meas tran in_max max v(inp) from=1499n to=1520n
let kick_tap_mv = (tap_max - tap_min) * 1e3
let kick_input_mv = (in_max - in_min) * 1e3
echo "kick_tap_mv = $&kick_tap_mv"
echo "kick_input_mv = $&kick_input_mv"

* Average power of one comparator, and of six with the ladder
meas tran comp_current avg i(vcomp) from=200n to=2800n
meas tran ladder_current avg i(vp) from=200n to=2800n
let power_uw = -comp_current * supply / 6 * 1e6
let power_total_uw = (-comp_current * supply - ladder_current * 1.3) * 1e6
echo "power_uw = $&power_uw"
echo "power_total_uw = $&power_total_uw"
.endc
.end
