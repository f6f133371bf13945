Open-loop AC of the amplifier core with the stage's loading
.option scale=1e-6
.include trim_codes.spice
.include fixture.spice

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

* trim pins
xtrim t4 t3 t2 t1 t0 trim_pins

xbias vddb 0 ibias vbn vbp vbnc vbpc bias
xdut vddc 0 inp inn outp outn vcm cmc tr tg phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc core

* differential input: AC drive plus an offset servo that is open above a millihertz
vac acs 0 dc 0 ac 1
vtgt tgt 0 0
gsv sv 0 value={1e-6*(v(outp) - v(outn) - v(tgt))}
csv sv 0 1
rsv sv 0 1e12
eip ips vcm value={0.5*(v(acs) + v(sv))}
ein ins vcm value={-0.5*(v(acs) + v(sv))}
rip ips inp 50
rin ins inn 50

* string gate held at the gate shift's reference, where the shift settles with the outputs at vcm
ltg tr tg 1g

* common-mode servo on cmc
gcs 0 cmc value={1e-6*(v(outp) + v(outn) - 2*v(vcm))}
ccs cmc 0 1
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
save outp outn
set worst = 1000
set first = 1
foreach tgt 0 -0.8 -0.6 -0.4 -0.2 0.2 0.4 0.6 0.8
  alter vtgt dc = $tgt
  op

  * latched when the servo lost the output difference or the common mode
  set latch = 0
  let vod = v(outp) - v(outn)
  let voc = (v(outp) + v(outn))/2
  if abs(vod - $tgt) gt 0.02
    set latch = 1
  end
  if abs(voc - 0.9) gt 0.05
    set latch = 1
  end

  ac dec 1 1 1
  let g = v(outp) - v(outn)
  let ph = 180/pi*cph(g)
  let sg = db(g)
  if abs(ph) gt 90
    let sg = -db(g)
  end
  if $latch gt 0
    let sg = -db(g)
  end
  echo "point target=$tgt gain=$&sg phase=$&ph latch=$latch"
  if $first gt 0
    set gain0 = "$&sg"
    set first = 0
  end
  let w = $worst
  if sg lt w
    set worst = "$&sg"
  end
end
echo "gain_db = $gain0"
echo "gain_swing_db = $worst"

* GBW from the -20 dB/decade region; the 0 dB crossing itself is lifted by feedforward through the feedback caps
alter vtgt dc = 0
ac lin 1 10meg 10meg
let gbw = mag(v(outp) - v(outn))*10
echo "ugf_mhz = $&gbw"
.endc
.end
