Start-up: sampler, core, clock and bias from a 1 us supply ramp with empty capacitors, then 16 conversions

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_codes.spice

.param period=200n tramp=1u

* Two inputs in turn at D = 0: 10 mV leaves a residue of 40 mV, and 175 mV one of 0.70 V, where the
* SC CMFB's own settled error is largest. numparam keeps a parameter a hair off its value, so the
* level compares against a half-integer.
.param small=0.01 large=0.175
.func level(k) {k - 2*floor(k/2) < 0.5 ? small : large}
.func cycle(t) {floor((t + 80n)/period)}
.func input(t) {level(cycle(t) - 1) + (level(cycle(t)) - level(cycle(t) - 1))*min((t + 80n - cycle(t)*period)/1n, 1)}

* Every source ramps from zero, so the operating point at time zero is all zero: every capacitor
* starts empty and nothing is preset.
Vsup vsup 0 PWL(0 0 {tramp} {vdd})
Rsup vsup vdd 0.5
Vrp vrp_s 0 PWL(0 0 {tramp} 1.3)
Rrp vrp_s vrefp 20
Vrn vrn_s 0 PWL(0 0 {tramp} 0.5)
Rrn vrn_s vrefn 20
Vcm vcm_s 0 PWL(0 0 {tramp} 0.9)
Rcm vcm_s vcm 20
Iref vsup ibias PWL(0 0 {tramp} 20u)
Rref vsup ibias 1meg

* Clock and trim pins follow the supply, so that no pin is driven above it
Vpulse pulse 0 PULSE(1 0 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
Bclk clk_s 0 V = v(pulse)*v(vsup)
Rclk clk_s clk 50
Bt4 s4 0 V = trim_b4*v(vsup)
Rt4 s4 t4 1k
Bt3 s3 0 V = trim_b3*v(vsup)
Rt3 s3 t3 1k
Bt2 s2 0 V = trim_b2*v(vsup)
Rt2 s2 t2 1k
Bt1 s1 0 V = trim_b1*v(vsup)
Rt1 s1 t1 1k
Bt0 s0 0 V = trim_b0*v(vsup)
Rt0 s0 t0 1k

* Input on the ramping vcm, changed 20 ns after each sampling instant
Bvp vinp_s 0 V = v(vcm_s) + 0.5*input(time)
Bvn vinn_s 0 V = v(vcm_s) - 0.5*input(time)
Rvp vinp_s vinp 50
Rvn vinn_s vinn 50

* gear and a largest step of 2 ns, as in the stage deck
.option method=gear

Xclk vdd 0 clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d strobe latch clkgen
Xbias vdd 0 ibias vbn vbp vbnc vbpc bias
Xsampler vdd 0 vinp vinn vrefp vrefn vcm topp topn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b phi2d
+ 0 0 0 0 0 0 sampler
Xcore vdd 0 topn topp outp outn vcm cmc tr tg phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc core

Xnextp vdd 0 outp vcm phi2 phi2b next_stage
Xnextn vdd 0 outn vcm phi2 phi2b next_stage

.control
set num_threads=1
save v(vinp) v(vinn) v(outp) v(outn) v(vcm) v(phi1e) v(phi2) v(tr) v(tg) v(cmc)
* the ramp and 16 cycles, with 20 ns to spare after the last phi2
tran 0.1n 4.22u 0 2n

let vindiff = v(vinp) - v(vinn)
let residue = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vcm)

* One record a cycle after the ramp: the input 1 ns ahead of the sampling instant, the residue and
* common mode 2 ns before phi2 ends, and the gate shift's reference, the string's gate and the CMFB
* control node at the same instant
echo "period_s = 2e-07"
echo "cycles = 16"
let cycle = 1
while cycle < 17
  let search = 1u + (cycle - 1)*200n + 50n
  meas tran tsample when v(phi1e)=0.9 fall=1 td=$&search
  let search = tsample + 10n
  meas tran tend when v(phi2)=0.9 fall=1 td=$&search
  let tread = tend - 2n
  let thold = tsample - 1n
  meas tran vin find vindiff at=$&thold
  meas tran res find residue at=$&tread
  meas tran cm find common at=$&tread
  meas tran trl find v(tr) at=$&tread
  meas tran tgl find v(tg) at=$&tread
  meas tran cmcl find v(cmc) at=$&tread
  echo "cycle $&cycle $&vin $&res $&cm"
  echo "levels $&cycle $&trl $&tgl $&cmcl"
  let cycle = cycle + 1
end
.endc
.end
