Stage over-range: +-1.0 V inputs between in-range points, after the stage deck's ramp-up and warm-up

.include $ROOT/ip/mdac.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_codes.spice

.param period=200n warmup=12

* Over-range at both ends, each followed by in-range points 20 mV or more from the thresholds
.func point(j) {j < 0.5 ? 1.0 : j < 1.5 ? -1.0 : j < 2.5 ? 0.28 : j < 3.5 ? -0.28 : j < 4.5 ? 0
+ : j < 5.5 ? 1.0 : j < 6.5 ? -0.28 : j < 7.5 ? -1.0 : j < 8.5 ? 0.28 : 0}
.func level(k) {k < warmup - 0.5 ? 0 : point(k - warmup)}

* Supply, references and bias, ramped up together over 1 us
Vsup vsup 0 PWL(0 0 1u {vdd})
Rsup vsup vdd 0.5
Vrp vrp_s 0 PWL(0 0 1u 1.3)
Rrp vrp_s vrefp 20
Vrn vrn_s 0 PWL(0 0 1u 0.5)
Rrn vrn_s vrefn 20
Vcm vcm_s 0 PWL(0 0 1u 0.9)
Rcm vcm_s vcm 20
Iref vsup ibias PWL(0 0 1u 20u)
Rref vsup ibias 1meg

* Clock: high half is phi1, so each conversion samples on the falling edge at k*period + period/2
Vclk clk_s 0 PULSE(0 {vdd} 0 0.2n 0.2n {period/2 - 0.2n} {period})
Rclk clk_s clk 50

* Input: one level a cycle, changed 20 ns after the previous sampling instant, with a 1 ns edge
.func cycle(t) {floor((t + 80n)/period)}
.func ramp(t) {level(cycle(t) - 1) + (level(cycle(t)) - level(cycle(t) - 1))*min((t + 80n - cycle(t)*period)/1n, 1)}
Bvp vinp_s 0 V = 0.9 + 0.5*ramp(time)
Bvn vinn_s 0 V = 0.9 - 0.5*ramp(time)
Rvp vinp_s vinp 50
Rvn vinn_s vinn 50

* Trim from the committed table, and reset released after the supply ramp
Xtrim t4 t3 t2 t1 t0 trim_pins
Vrst rst_s 0 PWL(0 0 1.5u 0 1.5001u {vdd})
Rrst rst_s rst_n 1k

.option method=gear

Xdut vdd 0 vinp vinn vrefp vrefn vcm clk ibias t4 t3 t2 t1 t0 rst_n outp outn code2 code1 code0 phi2 phi2b mdac

* Next stage
Xnextp vdd 0 outp vcm phi2 phi2b next_stage
Xnextn vdd 0 outn vcm phi2 phi2b next_stage

.control
save v(vinp) v(vinn) v(outp) v(outn) v(vrefp) v(vrefn) v(vcm) v(code2) v(code1) v(code0) v(xdut.phi1e) v(phi2)
tran 0.1n 4.45u 0 2n

let vindiff = v(vinp) - v(vinn)
let residue = v(outp) - v(outn)
let vrefdiff = v(vrefp) - v(vrefn)
let cmerror = (v(outp) + v(outn))/2 - v(vcm)

* Read as the stage deck does: the input 1 ns ahead of the sampling instant, the rest 2 ns before
* phi2 ends. The error is (D x Vref + residue)/4 against the input in 12-bit LSB, and the peak of the
* common-mode error covers the whole phi2.
echo "conversions = 10"
let lsb = 1.6/4096
let inrange = 0
let error_sum = 0
let error_high = -1e3
let error_low = 1e3
let clip_max = 0
let cm_worst = 0
let cm_failures = 0
let conv = 0
while conv < 10
  let search = (conv + 12)*200n + 50n
  meas tran tsample when v(xdut.phi1e)=0.9 fall=1 td=$&search
  meas tran tstart when v(phi2)=0.9 rise=1 td=$&tsample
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
  meas tran cm find cmerror at=$&tread
  meas tran cm_high max cmerror from=$&tstart to=$&tend
  meas tran cm_low min cmerror from=$&tstart to=$&tend
  let code = 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)
  let error = (((code - 3)*vref + res)/4 - vin)/lsb
  let cm_mv = cm*1000
  let cm_peak_mv = cm_high*1000
  if -cm_low gt cm_high
    let cm_peak_mv = -cm_low*1000
  end
  let cm_ok = 1
  if abs(cm_mv) gt 50
    let cm_ok = 0
    let cm_failures = cm_failures + 1
  end
  if abs(cm_mv) gt cm_worst
    let cm_worst = abs(cm_mv)
  end

  if abs(vin) gt 0.9
    if abs(res) gt clip_max
      let clip_max = abs(res)
    end
  else
    let inrange = inrange + 1
    let error_sum = error_sum + error
    if error gt error_high
      let error_high = error
    end
    if error lt error_low
      let error_low = error
    end
  end
  echo "conversion $&conv $&vin $&code $&res $&vref $&error $&cm_mv $&cm_peak_mv $&cm_ok"
  let conv = conv + 1
end

* In-range error about its own mean, as the stage bench removes the offset
let offset = error_sum/inrange
let inrange_err = error_high - offset
if offset - error_low gt inrange_err
  let inrange_err = offset - error_low
end
echo "overrange_residue_v = $&clip_max"
echo "offset_lsb = $&offset"
echo "inrange_err_lsb = $&inrange_err"
echo "cm_worst_mv = $&cm_worst"
echo "cm_failures = $&cm_failures"
.endc
.end
