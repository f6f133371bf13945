Loop gains of the amplifier core in phi2, differential and common mode
.option scale=1e-6
.include trim_codes.spice
.include fixture.spice
.param cextra = 200f
.param acdm = 1
.param accmc = 0
.param accmi = 0
.param cinj = 1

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

* feedback network: 300 fF back from each output, 900 fF to a quiet node, 0.1 pF of parasitic;
* cextra brings beta from 0.3/1.3 down to 1/5
xcfp outp fbn sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcfn outn fbp sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcsp1 fbn vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcsp2 fbn vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcsp3 fbn vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcsn1 fbp vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcsn2 fbp vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcsn3 fbp vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
cpfp fbp 0 100f
cpfn fbn 0 100f
cxp fbp 0 {cextra}
cxn fbn 0 {cextra}
* input-pair gate load that the break takes off the network node, estimated
cgp fbp 0 45f
cgn fbn 0 45f

* next stage: 0.6 pF behind a low-Vt transmission gate that tracks in phi2, like this stage's sampler
xtgnp outp phi2 nxp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgpp outp phi2b nxp vddc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcnxp nxp vcm sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xtgnn outn phi2 nxn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgpn outn phi2b nxn vddc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcnxn nxn vcm sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

* differential break at the amplifier inputs: 1 GH closes the loop at DC, 1 F injects the test signal;
* the network nodes get their DC from an offset servo through 1 Tohm
gsv sv 0 value={1e-6*(v(outp) - v(outn))}
csv sv 0 1
rsv sv 0 1e12
eip ips vcm value={0.5*v(sv)}
ein ins vcm value={-0.5*v(sv)}
rbp ips fbp 1e12
rbn ins fbn 1e12
lbp fbp inp 1g
lbn fbn inn 1g
vdm dms 0 dc 0 ac {acdm}
edp dmp 0 dms 0 0.5
edn dmn 0 dms 0 -0.5
cip dmp inp 1
cin dmn inn 1

* string gate held at the gate shift's reference, where the shift settles with the outputs at vcm
ltg tr tg 1g

* common-mode break at cmc: its DC from a servo through 1 GH, a test signal through cinj
gcs cms 0 value={-1e-6*(v(outp) + v(outn) - 2*v(vcm))}
ccs cms 0 1
rcs cms 0 1e12
lcm cms cmc 1g
vcmi cmis 0 dc 0 ac {accmc}
ccmi cmis cmc {cinj}
* common-mode current into the outputs, for the divider from the outputs to cmc
iop 0 outp dc 0 ac {accmi}
ion 0 outn dc 0 ac {accmi}

.control
set num_threads=1
save outp outn inp inn fbp fbn cmc

* differential loop at beta = 1/5, then at the real beta
foreach cx 200f 0
  alterparam cextra = $cx
  reset
  ac dec 20 10k 2g
  let t = -(v(fbp) - v(fbn))/(v(inp) - v(inn))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop cextra=$cx crossing_mhz=$&fcm pm=$&pm"
  if $cx eq 0
    set pmreal = "$&pm"
  else
    set pmfifth = "$&pm"
  end
end
echo "pm_deg = $pmfifth"
echo "pm_real_deg = $pmreal"

* common mode: the divider from the outputs to cmc with the loop closed
alterparam cextra = 200f
alterparam acdm = 0
alterparam accmi = 1e-6
alterparam cinj = 1e-18
reset
ac dec 20 10k 2g
let divider = mag(v(cmc)/((v(outp) + v(outn))/2))
let dividerlow = divider[0]
let dividerhigh = divider[length(divider) - 1]
echo "cm divider low=$&dividerlow high=$&dividerhigh"
set alpha = "$&dividerlow"

* common mode: cmc forced, output common mode returned through the divider
alterparam accmi = 0
alterparam accmc = 1
alterparam cinj = 1
reset
ac dec 20 10k 2g
let tc = -$alpha*((v(outp) + v(outn))/2)/v(cmc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=1
meas ac phcc find tcph at=fcc
let cmpm = 180 + phcc
let fccm = fcc/1e6
echo "cm loop crossing_mhz=$&fccm"
echo "cm_pm_deg = $&cmpm"
.endc
.end
