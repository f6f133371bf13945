Residue settling: a -0.8 V residue, then a +0.8 V one whose phi2 lasts 1 us to give the final value

.include $ROOT/ip/mdac.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_codes.spice

* numparam keeps warmup a hair above its value, so levels compare against half-integers
.param period=200n warmup=6 vfull=0.8
.param tlong={(warmup + 1)*period + period/2}

* Supply, references and bias
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xref vrefp vrefn vcm references
Iref vsup ibias 20u
Rref vsup ibias 1meg

* Clock: high half is phi1. The last low half is held for 1 us, so the final residue can settle out.
Vpulse pulse 0 PULSE(0 {vdd} 0 0.2n 0.2n {period/2 - 0.2n} {period})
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
save v(outp) v(outn) v(phi2)
* six warm-up cycles, the -0.8 V conversion, then the measured one with its long phi2
tran 0.1n 2.59u

let residue = v(outp) - v(outn)
meas tran step_start_s when v(phi2)=0.9 rise=1 td=1.45u
let tfinal = step_start_s + 0.98u
meas tran final_v find residue at=$&tfinal
linearize
let residue = v(outp) - v(outn)
wrdata residue.txt residue
.endc
.end
