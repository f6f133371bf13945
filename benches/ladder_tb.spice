Ladder taps, current and resistor noise
.option scale=1e-6

* References through the buffer's 20 ohm
vp ref_hi 0 dc 1.3 ac 1
rp ref_hi vrefp 20
vn ref_lo 0 0.5
rn ref_lo vrefn 20

xladder vrefp vrefn 0 r1 r2 r3 r4 r5 r6 ladder

* Temperature for the kT reference
btemp tkelvin 0 v = temper + 273.15

.control
set num_threads=1
op
let current = -i(vp)
echo "tap1_v = $&v(r1)"
echo "tap2_v = $&v(r2)"
echo "tap3_v = $&v(r3)"
echo "tap4_v = $&v(r4)"
echo "tap5_v = $&v(r5)"
echo "tap6_v = $&v(r6)"
let current_ua = current * 1e6
echo "current_ua = $&current_ua"
let vref_v = v(vrefp) - v(vrefn)
echo "vref_v = $&vref_v"

* Each tap must show the noise of its Thevenin resistance (20 ohm sources
* included), so a silent segment anywhere in the string lowers a ratio below 1
let kt4 = 4 * 1.380649e-23 * v(tkelvin)
set lowest = 10
set highest = 0
foreach tap r1 r2 r3 r4 r5 r6
  setplot op1
  let below = 20 + (v($tap) - v(vrefn)) / current
  let above = 20 + (v(vrefp) - v($tap)) / current
  let expected = kt4 * below * above / (below + above)
  set expected = "$&expected"
  noise v($tap) vp dec 2 1k 10k
  setplot previous
  let ratio = onoise_spectrum[0] ^ 2 / $expected
  let density = onoise_spectrum[0] * 1e9
  echo "noise_nv_$tap = $&density"
  echo "noise_ratio_$tap = $&ratio"
  if ratio lt $lowest
    set lowest = "$&ratio"
  end
  if ratio gt $highest
    set highest = "$&ratio"
  end
end
echo "noise_ratio_min = $lowest"
echo "noise_ratio_max = $highest"
.endc
.end
