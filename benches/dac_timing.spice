DAC select timing: inputs alternating between +0.75 and -0.75 V, checked at the drivers' switch gates

.include $ROOT/ip/mdac.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_codes.spice

.param period=200n vfull=0.75

* CMFB and gate-shift preset, as in the settling deck: cmc starts at vcr and tg at tr, read from an
* operating point in phi1
.param cmc_level=0 tg_level=0
.ic v(xdut.cmc)={cmc_level} v(xdut.tg)={tg_level}

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xref vrefp vrefn vcm references
Iref vsup ibias 20u
Rref vsup ibias 1meg

* Clock: high half is phi1. It starts high, so the operating point is taken in phi1.
Vclk clk_s 0 PULSE({vdd} 0 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
Rclk clk_s clk 50

* Input flips sign every cycle, 20 ns after each sampling instant, so every select changes from D = +3 to -3
.func cycle(t) {floor((t + 80n)/period)}
.func sign(k) {k - 2*floor(k/2) < 0.5 ? 1 : -1}
.func ramp(t) {vfull*(sign(cycle(t) - 1) + (sign(cycle(t)) - sign(cycle(t) - 1))*min((t + 80n - cycle(t)*period)/1n, 1))}
Bvp vinp_s 0 V = 0.9 + 0.5*ramp(time)
Bvn vinn_s 0 V = 0.9 - 0.5*ramp(time)
Rvp vinp_s vinp 50
Rvn vinn_s vinn 50

Xtrim t4 t3 t2 t1 t0 trim_pins
Vrst rst_n 0 {vdd}
Xdut vdd 0 vinp vinn vrefp vrefn vcm clk ibias t4 t3 t2 t1 t0 rst_n outp outn code2 code1 code0 phi2 phi2b mdac
Xnextp vdd 0 outp vcm phi2 phi2b next_stage
Xnextn vdd 0 outn vcm phi2 phi2b next_stage

.control
set num_threads=1
* preset levels, read in phi1
op
alterparam cmc_level = $&xdut.xcore.vcr
alterparam tg_level = $&xdut.tr
reset

save v(xdut.xsampler.hi0) v(xdut.xsampler.mid0) v(xdut.xsampler.lo0)
+ v(xdut.xsampler.hi1) v(xdut.xsampler.mid1) v(xdut.xsampler.lo1)
+ v(xdut.xsampler.hi2) v(xdut.xsampler.mid2) v(xdut.xsampler.lo2) v(xdut.phi2d) v(phi2)
tran 0.05n 2.01u

* a channel conducts when its n gate is above half the supply
let on0 = (v(xdut.xsampler.hi0) gt 0.9) + (v(xdut.xsampler.mid0) gt 0.9) + (v(xdut.xsampler.lo0) gt 0.9)
let on1 = (v(xdut.xsampler.hi1) gt 0.9) + (v(xdut.xsampler.mid1) gt 0.9) + (v(xdut.xsampler.lo1) gt 0.9)
let on2 = (v(xdut.xsampler.hi2) gt 0.9) + (v(xdut.xsampler.mid2) gt 0.9) + (v(xdut.xsampler.lo2) gt 0.9)
let busy = (on0 gt 1) + (on1 gt 1) + (on2 gt 1)
meas tran overlaps max busy from=0.4u to=2.01u
echo "channels_together = $&overlaps"

* old code: in a cycle whose input is positive (D = +3) no lo gate may rise, and the reverse
let wrong = 0
let cycle = 2
while cycle lt 10
  let from = cycle*200n + 100n
  let to = from + 100n
  if cycle - 2*floor(cycle/2) eq 0
    meas tran stray max v(xdut.xsampler.lo0) from=$&from to=$&to
  else
    meas tran stray max v(xdut.xsampler.hi0) from=$&from to=$&to
  end
  if stray gt 0.3
    let wrong = wrong + 1
  end
  let cycle = cycle + 1
end
echo "old_code_pulses = $&wrong"
.endc
.end
