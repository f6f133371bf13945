Trim sweep of the amplifier core: the corner's code down to 0, up to 31 and back, one transient
.option scale=1e-6
.include trim_codes.spice

.option method=gear

* Each code holds for one window: the output difference is held at +step for the first half and at
* -step for the second, and the gain is the output change over the input change. The sweep runs
* from the corner's code down to 0, up to 31 and back. At the second window of code 31 the servo is
* first let go for a while, so that a core whose gain has turned negative can run to the rails, and
* the windows after it are moved on by that time. numparam holds trim_code a hair off its value, so
* the code functions compare against half-integers.
.param window=2u edge=10n step=0.1 beta=0.2 steps=64 release=150u
.param trelease={(trim_code + 32)*window}
.func warped(t) {t < trelease ? t : t < trelease + release ? trelease : t - release}
.func index(t) {min(floor(warped(t)/window), steps - 1)}
.func code(n) {n < trim_code + 0.5 ? trim_code - n : n < trim_code + 31.5 ? n - trim_code
+ : n < trim_code + 32.5 ? 31 : 63 + trim_code - n}
.func bit(n, w) {floor((code(n) + 0.5)/w) - 2*floor((code(n) + 0.5)/(2*w))}
.func ramp(t) {min((warped(t) - index(t)*window)/edge, 1)}
.func last(t) {max(index(t) - 1, 0)}
.func pin(t, w) {vdd*(bit(last(t), w) + (bit(index(t), w) - bit(last(t), w))*ramp(t))}
.func target(t) {step*(2*ramp(t) - 1 - 2*min(max((warped(t) - index(t)*window - window/2)/edge, 0), 1))}
.func hold(t) {1 - min(max((t - trelease)/edge, 0), 1) + min(max((t - trelease - release)/edge, 0), 1)}

* supplies and references
vddc vddcs 0 {vdd}
rddc vddcs vddc 0.5
vddb vddbs 0 {vdd}
rddb vddbs vddb 0.5
vcms vcms 0 0.9
rcm vcms vcm 20
iref 0 ibias 20u
rref ibias 0 1meg

* clocks held in phi2
vp1 p1s 0 0
rp1 p1s phi1 50
vp1b p1bs 0 {vdd}
rp1b p1bs phi1b 50
vp2 p2s 0 {vdd}
rp2 p2s phi2 50
vp2b p2bs 0 0
rp2b p2bs phi2b 50

* trim pins, stepped code by code through 1 kohm
bt4 s4 0 V = pin(time, 16)
rt4 s4 t4 1k
bt3 s3 0 V = pin(time, 8)
rt3 s3 t3 1k
bt2 s2 0 V = pin(time, 4)
rt2 s2 t2 1k
bt1 s1 0 V = pin(time, 2)
rt1 s1 t1 1k
bt0 s0 0 V = pin(time, 1)
rt0 s0 t0 1k
bcode codes 0 V = code(index(time))

xbias vddb 0 ibias vbn vbp vbnc vbpc bias
xdut vddc 0 inp inn outp outn vcm cmc tr tg phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc core

* Proportional servo on the input difference at beta = 1/5, in place of the AC bench's integrator,
* which cannot be both stable and fast in a transient at 100 dB of gain. It also holds a core whose
* gain has turned negative, so the sign of the gain marks the codes that would latch alone, and only
* the release lets such a core run to the rails. The node err is the input difference itself.
btarget targets 0 V = target(time)
berr err 0 V = beta*hold(time)*(v(targets) - v(outp) + v(outn))
eip ips vcm value={0.5*v(err)}
ein ins vcm value={-0.5*v(err)}
rip ips inp 50
rin ins inn 50

* String gate held at the gate shift's reference. A 1 GH inductor, as in the AC bench, would leave it
* floating for the whole transient.
etg tg 0 tr 0 1

* Common-mode servo straight into cmc, without the AC bench's 1 F, so that the CMFB's capacitors
* keep the fast loop and the servo only trims its level (about 200 ns)
gcs 0 cmc value={1e-6*(v(outp) + v(outn) - 2*v(vcm))}
rcs cmc 0 1e12

* feedback network in phi2, per side: 300 fF back to the input, 900 fF to a quiet node
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcip1 inn vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcip2 inn vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcip3 inn vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcin1 inp vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcin2 inp vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcin3 inp vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
* estimated wire and switch loads at the summing nodes
cpp inp 0 100f
cpn inn 0 100f

* next stage: 0.6 pF behind a low-Vt transmission gate that tracks in phi2, like this stage's sampler
xtgnp outp phi2 nxp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgpp outp phi2b nxp vddc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcnxp nxp vcm sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xtgnn outn phi2 nxn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgpn outn phi2b nxn vddc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcnxn nxn vcm sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

.control
set num_threads=1
save outp outn err codes
* 64 windows of 2 us and the 150 us release, as on the .param line
tran 1n 278u 0 5n

let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2

* One line a code, read 20 ns before each half ends
meas tran corner_code find v(codes) at=0.5u
let start_gain = 0
let latches = 0
let negatives = 0
let edge_up = 32
let edge_down = 32
let n = 0
while n < 64
  let tplus = n*2u + 0.98u
  if n gt corner_code + 31.5
    let tplus = tplus + 150u
  end
  let tminus = tplus + 1u
  meas tran window_code find v(codes) at=$&tplus
  meas tran odp find vod at=$&tplus
  meas tran odm find vod at=$&tminus
  meas tran ocp find voc at=$&tplus
  meas tran ocm find voc at=$&tminus
  meas tran ep find v(err) at=$&tplus
  meas tran em find v(err) at=$&tminus

  * latched when the servo lost the output difference or the common mode
  let latch = 0
  if abs(odp - 0.1) gt 0.02 or abs(odm + 0.1) gt 0.02
    let latch = 1
  end
  if abs(ocp - 0.9) gt 0.05 or abs(ocm - 0.9) gt 0.05
    let latch = 1
  end
  let ratio = (odp - odm)/(ep - em)
  let gain = db(abs(ratio))
  if latch gt 0 or ratio lt 0
    let gain = -gain
    let negatives = negatives + 1
  end
  let code = floor(window_code + 0.5)

  * first negative code going up, lowest one coming back
  if n gt corner_code - 0.5 and n lt corner_code + 31.5 and gain lt 0 and edge_up gt 31.5
    let edge_up = code
  end
  if n gt corner_code + 31.5 and gain lt 0
    let edge_down = code
  end

  echo "code $&n $&code $&gain $&latch"
  if n = 0
    let start_gain = gain
  end
  let latches = latches + latch
  let n = n + 1
end

* the released core just before the servo takes it back
let tfree = corner_code*2u + 64u + 148u
meas tran released_od_v find vod at=$&tfree
meas tran released_oc_v find voc at=$&tfree
let free_latch = 0
if abs(released_od_v) gt 0.5 or abs(released_oc_v - 0.9) gt 0.05
  let free_latch = 1
end

echo "gain_start_db = $&start_gain"
echo "gain_end_db = $&gain"
echo "negative_codes = $&negatives"
echo "latched_codes = $&latches"
echo "edge_up_code = $&edge_up"
echo "edge_down_code = $&edge_down"
echo "released_latch = $&free_latch"
echo "latch_end = $&latch"
.endc
.end
