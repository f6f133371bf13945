Residue settling: a -0.8 V residue, then a +0.8 V one whose phi2 is held 220 ns to give the final value

.include $ROOT/ip/mdac.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_codes.spice

* Gear integration: with steps of a nanosecond or more, the trapezoidal rule rings from point to
* point on the 50 ohm pins.
.option method=gear

* numparam keeps warmup a hair above its value, so levels compare against half-integers
.param period=200n warmup=2 vfull=0.8
.param tlong={(warmup + 1)*period + period/2}

* CMFB and gate-shift preset. In phi1 the outputs sit at vcm and the refresh capacitors hold
* vcm - vcr and vcm - tr, so the sense side settles where cmc equals vcr and tg equals tr. Those
* levels move with the corner, so .control reads them from an operating point and sets them here
* before the transient.
.param cmc_level=0 tg_level=0
.ic v(xdut.cmc)={cmc_level} v(xdut.tg)={tg_level}

* Supply, references and bias
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xref vrefp vrefn vcm references
Iref vsup ibias 20u
Rref vsup ibias 1meg

* Clock: high half is phi1. It starts high, so the operating point is taken in phi1 with the refresh
* capacitors on their references. The last low half is held, so the final residue can settle out.
Vpulse pulse 0 PULSE({vdd} 0 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
Bclk clk_s 0 V = v(pulse)*(time < tlong + 10n ? 1 : 0)
Rclk clk_s clk 50

* Input: 0 V while the CMFB settles, then -0.8 V and +0.8 V, each changed 20 ns after a sampling instant
.func level(k) {k < warmup - 0.5 ? 0 : (k < warmup + 0.5 ? -vfull : vfull)}
.func cycle(t) {floor((t + 80n)/period)}
.func ramp(t) {level(cycle(t) - 1) + (level(cycle(t)) - level(cycle(t) - 1))*min((t + 80n - cycle(t)*period)/1n, 1)}
Bvp vinp_s 0 V = 0.9 + 0.5*ramp(time)
Bvn vinn_s 0 V = 0.9 - 0.5*ramp(time)
Rvp vinp_s vinp 50
Rvn vinn_s vinn 50

Xtrim t4 t3 t2 t1 t0 trim_pins
Vrst rst_n 0 {vdd}

Xdut vdd 0 vinp vinn vrefp vrefn vcm clk ibias t4 t3 t2 t1 t0 rst_n outp outn code2 code1 code0 phi2 phi2b mdac

* Next stage, still holding the -0.8 V residue when the measured phi2 starts
Xnextp vdd 0 outp vcm phi2 phi2b next_stage
Xnextn vdd 0 outn vcm phi2 phi2b next_stage

.control
set num_threads=1
* preset levels, read in phi1
op
alterparam cmc_level = $&xdut.xcore.vcr
alterparam tg_level = $&xdut.tr
reset

* Two warm-up cycles, the -0.8 V conversion, then the measured one with its long phi2. The step is
* held to 1 ns, because 2 ns moves the overshoot by 2 mV and the settling time by 8 ns (tt, 0 C).
save v(outp) v(outn) v(phi2)
tran 0.1n 0.93u 0 1n

let residue = v(outp) - v(outn)
meas tran step_start_s when v(phi2)=0.9 rise=1 td=650n
* the residue is within 1 uV of its value at 380 ns from 200 ns on (tt, 85 C, extracted core)
let tfinal = step_start_s + 220n
meas tran final_v find residue at=$&tfinal
let common = (v(outp) + v(outn))/2
meas tran final_common_v find common at=$&tfinal
linearize
let residue = v(outp) - v(outn)
wrdata residue.txt residue
.endc
.end
