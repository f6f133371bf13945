Open-loop DC gain of the amplifier core alone, with the stage's loading
.option scale=1e-6
.include $ROOT/benches/trim_codes.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/ip/bias.spice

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

xtrim t4 t3 t2 t1 t0 trim_pins
xbias vddb 0 ibias vbn vbp vbnc vbpc bias
xdut vddc 0 inp inn outp outn vcm cmc tr tg phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc core

* differential input: AC drive plus an offset servo that is open above a millihertz
vac acs 0 dc 0 ac 1
gsv sv 0 value={1e-6*(v(outp) - v(outn))}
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
cpp inp 0 100f
cpn inn 0 100f

* next stage tracking in phi2
xnextp vddc 0 outp vcm phi2 phi2b next_stage
xnextn vddc 0 outn vcm phi2 phi2b next_stage

.control
set num_threads=1
save outp outn
op

* latched when the servos lost the output difference or the common mode
set latch = 0
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2
if abs(vod) gt 0.02
  set latch = 1
end
if abs(voc - 0.9) gt 0.05
  set latch = 1
end

* the gain is printed negative where its sign is wrong or the core latched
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
echo "gain_db = $&sg"
.endc
.end
