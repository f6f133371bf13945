Residue gain error: sampler, core, clock and bias with the selects held at D = 0, inputs of +-40 mV

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_codes.spice

* numparam keeps warmup a hair above its value, so levels compare against half-integers
.param period=200n warmup=6 vin=40m

* Supply, references and bias
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xref vrefp vrefn vcm references
Iref vsup ibias 20u
Rref vsup ibias 1meg

* Clock: high half is phi1, sampling on the falling edge at k*period + period/2
Vclk clk_s 0 PULSE(0 {vdd} 0 0.2n 0.2n {period/2 - 0.2n} {period})
Rclk clk_s clk 50

* Input: 0 V while the CMFB settles, then +vin and -vin, each changed 20 ns after a sampling instant
.func level(k) {k < warmup - 0.5 ? 0 : (k < warmup + 0.5 ? vin : -vin)}
.func cycle(t) {floor((t + 80n)/period)}
.func ramp(t) {level(cycle(t) - 1) + (level(cycle(t)) - level(cycle(t) - 1))*min((t + 80n - cycle(t)*period)/1n, 1)}
Bvp vinp_s 0 V = 0.9 + 0.5*ramp(time)
Bvn vinn_s 0 V = 0.9 - 0.5*ramp(time)
Rvp vinp_s vinp 50
Rvn vinn_s vinn 50

Xtrim t4 t3 t2 t1 t0 trim_pins

Xclk vdd 0 clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d strobe latch clkgen
Xbias vdd 0 ibias vbn vbp vbnc vbpc bias
Xsampler vdd 0 vinp vinn vrefp vrefn vcm topp topn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b phi2d
+ 0 0 0 0 0 0 sampler
Xcore vdd 0 topn topp outp outn vcm cmc phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc core

* Next stage
Xnextp vdd 0 outp vcm phi2 phi2b next_stage
Xnextn vdd 0 outn vcm phi2 phi2b next_stage

.control
save v(vinp) v(vinn) v(outp) v(outn) v(phi1e) v(phi2)
* six warm-up cycles and two conversions, as warmup above
let warmup = 6
tran 0.1n 1.61u

let vindiff = v(vinp) - v(vinn)
let residue = v(outp) - v(outn)

* the two conversions: sampled input, and the residue where phi2 ends
let search = warmup*200n + 50n
meas tran tsa when v(phi1e)=0.9 fall=1 td=$&search
let search = tsa + 10n
meas tran tea when v(phi2)=0.9 fall=1 td=$&search
let search = tea + 50n
meas tran tsb when v(phi1e)=0.9 fall=1 td=$&search
let search = tsb + 10n
meas tran teb when v(phi2)=0.9 fall=1 td=$&search
* the input is read 1 ns ahead of the sampling instant, before the switches' own kick reaches the pins
let reada = tea - 2n
let readb = teb - 2n
let holda = tsa - 1n
let holdb = tsb - 1n
meas tran vina find vindiff at=$&holda
meas tran vinb find vindiff at=$&holdb
meas tran resa find residue at=$&reada
meas tran resb find residue at=$&readb

let gain = (resa - resb)/(vina - vinb)
let gain_err_pct = (gain/4 - 1)*100
echo "stage_gain = $&gain"
echo "gain_err_pct = $&gain_err_pct"
.endc
.end
