Stage transient: CMFB and gate shift preset, 3 warm-up cycles, then a 16-point input ramp over +-0.78 V

.include $ROOT/ip/mdac.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_codes.spice

* numparam keeps warmup a hair above its value, so levels compare against half-integers
.param period=200n warmup=3

* Ramp: 15 mV either side of every threshold, so that residues reach +-0.34 V,
* then +-0.65 V and the ends of the full scale at +-0.78 V
.func magnitude(m) {m < 0.5 ? 0.085 : m < 1.5 ? 0.115 : m < 2.5 ? 0.285 : m < 3.5 ? 0.315
+ : m < 4.5 ? 0.485 : m < 5.5 ? 0.515 : m < 6.5 ? 0.65 : 0.78}
.func point(j) {j < 7.5 ? -magnitude(7 - j) : magnitude(j - 8)}
.func level(k) {k < warmup - 0.5 ? 0 : point(k - warmup)}

* CMFB and gate-shift preset. In phi1 the outputs sit at vcm and the refresh capacitors hold
* vcm - vcr and vcm - tr, so the sense side settles where cmc equals vcr and tg equals tr. Those
* levels move with the corner, so .control reads them from an operating point and sets them here
* before the transient. Start-up from empty capacitors after a supply ramp has its own bench and
* row (startup).
.param cmc_level=0 tg_level=0
.ic v(xdut.cmc)={cmc_level} v(xdut.tg)={tg_level}

* Supply, references and bias, each through the resistance of its pin
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vrp vrp_s 0 1.3
Rrp vrp_s vrefp 20
Vrn vrn_s 0 0.5
Rrn vrn_s vrefn 20
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 20
Iref vsup ibias 20u
Rref vsup ibias 1meg

* Clock: high half is phi1, so each conversion samples on the falling edge at k*period + period/2.
* It starts high, so the operating point is taken in phi1 with the refresh capacitors on their references.
Vclk clk_s 0 PULSE({vdd} 0 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
Rclk clk_s clk 50

* Input: one level a cycle, changed 20 ns after the previous sampling instant, with a 1 ns edge
.func cycle(t) {floor((t + 80n)/period)}
.func ramp(t) {level(cycle(t) - 1) + (level(cycle(t)) - level(cycle(t) - 1))*min((t + 80n - cycle(t)*period)/1n, 1)}
Bvp vinp_s 0 V = 0.9 + 0.5*ramp(time)
Bvn vinn_s 0 V = 0.9 - 0.5*ramp(time)
Rvp vinp_s vinp 50
Rvn vinn_s vinn 50

* Trim from the committed table, and reset released in the first phi1, before the first latch
Xtrim t4 t3 t2 t1 t0 trim_pins
Vrst rst_s 0 PWL(0 0 50n 0 50.1n {vdd})
Rrst rst_s rst_n 1k

* A largest step of 2 ns in place of the 0.1 ns that the step argument alone
* would force. Gear integration, because trapezoidal steps ring on nodes behind
* low source resistances, as they did on the comparator inputs.
.option method=gear

Xdut vdd 0 vinp vinn vrefp vrefn vcm clk ibias t4 t3 t2 t1 t0 rst_n outp outn code2 code1 code0 phi2 phi2b mdac

* Next stage
Xnextp vdd 0 outp vcm phi2 phi2b next_stage
Xnextn vdd 0 outn vcm phi2 phi2b next_stage

.control
set num_threads=1
* preset levels, read in phi1
op
alterparam cmc_level = $&xdut.xcore.vcr
alterparam tg_level = $&xdut.tr
reset

save v(vinp) v(vinn) v(outp) v(outn) v(vrefp) v(vrefn) v(vcm) v(vdd) v(vsup) v(ibias)
+ v(code2) v(code1) v(code0) v(xdut.phi1e) v(phi2) i(vsup) i(vrp) i(vrn) i(vcm)
tran 0.1n 3.85u 0 2n

let vindiff = v(vinp) - v(vinn)
let residue = v(outp) - v(outn)
let vrefdiff = v(vrefp) - v(vrefn)
let cmerror = (v(outp) + v(outn))/2 - v(vcm)
let pinpower = -v(vdd)*i(vsup) - v(vrefp)*i(vrp) - v(vrefn)*i(vrn) - v(vcm)*i(vcm)
+ + v(ibias)*(20u + (v(vsup) - v(ibias))/1meg)

* One record a conversion: the input 1 ns ahead of the sampling instant, before the switches and
* comparators kick the pins, and the rest where the logic's code has settled at the end of phi2
echo "conversions = 16"
let conv = 0
while conv < 16
  let search = (conv + 3)*200n + 50n
  meas tran tsample when v(xdut.phi1e)=0.9 fall=1 td=$&search
  let search = tsample + 10n
  meas tran tend when v(phi2)=0.9 fall=1 td=$&search
  let tread = tend - 2n
  let thold = tsample - 1n
  meas tran vin find vindiff at=$&thold
  meas tran res find residue at=$&tread
  meas tran vref find vrefdiff at=$&tread
  meas tran bit2 find v(code2) at=$&tread
  meas tran bit1 find v(code1) at=$&tread
  meas tran bit0 find v(code0) at=$&tread
  let code = 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)
  if conv = 0
    meas tran cm find cmerror at=$&tread
    let cm_mv = cm*1000
    echo "cm_error_mv = $&cm_mv"
    let first = tsample - 100n
  end
  echo "conversion $&conv $&vin $&code $&res $&vref"
  let conv = conv + 1
end

meas tran power_w avg pinpower from=$&first to=$&tend
let power_mw = power_w*1000
echo "power_mw = $&power_mw"
.endc
.end
