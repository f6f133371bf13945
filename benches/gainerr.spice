Residue gain error: sampler, core, clock and bias with the selects held at D = 0, at full range and small signal

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_codes.spice

* Gear integration: with steps of a nanosecond or more, the trapezoidal rule rings from point to
* point on the 50 ohm pins, by 0.6 mV on the input read at tt.
.option method=gear

* numparam keeps warmup a hair above its value, so levels compare against half-integers
.param period=200n warmup=1 vsmall=40m vfull=0.2

* CMFB and gate-shift preset. In phi1 the outputs sit at vcm and the refresh capacitors hold
* vcm - vcr and vcm - tr, so the sense side settles where cmc equals vcr and tg equals tr. Those
* levels move with the corner, so .control reads them from an operating point, and ideal switches
* hold cmc and tg on them for the transient's first 5 ns, as .ic would. The switches are set with
* alter because a reset would read the netlist again, a fifth of the run.
Vpcmc pcmc 0 0
Vptg ptg 0 0
Vpflag pflag 0 0
Bpon pon 0 V = v(pflag)*(time < 5n ? 1 : 0)
Spcmc pcmc cmc pon 0 preset_switch
Sptg ptg tg pon 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* Supply, references and bias
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xref vrefp vrefn vcm references
Iref vsup ibias 20u
Rref vsup ibias 1meg

* Clock: high half is phi1, sampling on the falling edge at k*period + period/2. It starts high, so
* the operating point is taken in phi1 with the refresh capacitors on their references.
Vclk clk_s 0 PULSE({vdd} 0 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
Rclk clk_s clk 50

* Input: 0 V while the CMFB settles, then +-vsmall and +-vfull, each changed 20 ns after a sampling instant
.func level(k) {k < warmup - 0.5 ? 0 : (k < warmup + 0.5 ? vsmall : (k < warmup + 1.5 ? -vsmall :
+ (k < warmup + 2.5 ? vfull : -vfull)))}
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
Xcore vdd 0 topn topp outp outn vcm cmc tr tg phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc core
Xroutes topp topn outp outn 0 sampler_core_routes

* Next stage
Xnextp vdd 0 outp vcm phi2 phi2b next_stage
Xnextn vdd 0 outn vcm phi2 phi2b next_stage

.control
set num_threads=1
* preset levels, read in phi1
op
let cmc_level = xcore.vcr
let tg_level = tr
alter vpcmc dc = $&cmc_level
alter vptg dc = $&tg_level
alter vpflag dc = 1

* One warm-up cycle and four conversions, as warmup above. With the presets, no warm-up at all
* moved no residue by more than 3 uV at tt, but left 6.1 mV of common-mode error at the first
* conversion against 4.0 mV with one cycle and 2.8 mV with two.
save v(vinp) v(vinn) v(outp) v(outn) v(vcm) v(phi1e) v(phi2) v(tg) v(tr)
tran 0.1n 1.01u 0 1n
let warmup = 1

let vindiff = v(vinp) - v(vinn)
let residue = v(outp) - v(outn)
let cmerror = (v(outp) + v(outn))/2 - v(vcm)

* One record a conversion: the input 1 ns ahead of the sampling instant, before the switches' own
* kick reaches the pins, and the residue 2 ns before phi2 ends
let conv = 0
while conv < 4
  let search = (warmup + conv)*200n + 50n
  meas tran tsample when v(phi1e)=0.9 fall=1 td=$&search
  let search = tsample + 10n
  meas tran tend when v(phi2)=0.9 fall=1 td=$&search
  let thold = tsample - 1n
  let tread = tend - 2n
  meas tran vin find vindiff at=$&thold
  meas tran res find residue at=$&tread
  if conv = 0
    meas tran cm find cmerror at=$&tread
    let cm_mv = cm*1000
    echo "cm_error_mv = $&cm_mv"
  end
  echo "conversion $&vin $&res"
  let conv = conv + 1
end

* the gate shift's distance from the level that the AC decks hold, where the last conversion ends
let shift = v(tg) - v(tr)
meas tran shift_end find shift at=$&tread
let gate_shift_mv = shift_end*1000
echo "gate_shift_mv = $&gate_shift_mv"
.endc
.end
