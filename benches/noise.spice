Input-referred noise: .noise of the amplify phase plus the charge frozen at the sampling instant

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_codes.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xref vrefp vrefn vcm references
Iref vsup ibias 20u
Rref vsup ibias 1meg

* Amplify phase, for .noise
Xstage vdd 0 vrefp vrefn vcm ibias outp outn topp topn amplify_phase

* A second stage held just after the top plates opened: phi1 high, phi1e low. Its summing node
* gives C and Cp of this corner's netlist, with the amplifier's input in place.
Vlow low 0 0
Vhigh high 0 {vdd}
Rs1 high sphi1 50
Rs1b low sphi1b 50
Rs1e low sphi1e 50
Rs1eb high sphi1eb 50
Rs2 low sphi2 50
Rs2b high sphi2b 50
Rs2d low sphi2d 50
Vsin sin 0 dc 0.9 ac 0
Rsin sin sinp 50
Xstrim st4 st3 st2 st1 st0 trim_pins
Xsbias vdd 0 ibias2 svbn svbp svbnc svbpc bias
Iref2 vsup ibias2 20u
Rref2 vsup ibias2 1meg
Xssampler vdd 0 sinp vcm vrefp vrefn vcm stopp stopn soutp soutn sphi1 sphi1b sphi1e sphi1eb sphi2 sphi2b sphi2d
+ 0 0 0 0 0 0 sampler
Xscore vdd 0 stopn stopp soutp soutn vcm scmc str stg sphi1 sphi1b sphi2 sphi2b st4 st3 st2 st1 st0 svbn svbp svbnc svbpc core
Xsroutes stopp stopn soutp soutn 0 sampler_core_routes
Lstp stopp vcm 1G
Lstg str stg 1G
Lstn stopn vcm 1G
Gscm 0 scmc value={1e-6*(v(soutp) + v(soutn) - 2*v(vcm))}
Cscm scmc 0 1
Itop 0 stopp dc 0 ac 0

* .noise needs an input source with an AC value, though only the output noise is used
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1meg

.control
set num_threads=1
* C + Cp: admittance of the summing node at 1 MHz
alter @itop[acmag] = 1
ac lin 1 1meg 1meg
let c_total = 1/(2*pi*1meg*mag(v(stopp)))
* vectors stay with their plot, so the figure is carried to the next analysis as a variable
set c_total = "$&c_total"
* C/(C + Cp): the share of the bottom plates' swing that reaches the summing node
alter @itop[acmag] = 0
alter @vsin[acmag] = 1
ac lin 1 1meg 1meg
let share = mag(v(stopp))/mag(v(sinp))
let c_sample_f = $c_total*share
let c_parasitic_f = $c_total - c_sample_f
echo "c_sample_f = $&c_sample_f"
echo "c_parasitic_f = $&c_parasitic_f"

* amplifier and switches in the amplify phase, integrated at the amplifier's outputs
noise v(outp,outn) vnin dec 20 1k 10g
let onoise_output_v = onoise_total
echo "onoise_output_v = $&onoise_output_v"

* The same across the next stage's hold capacitors, where the residue is sampled: the hold switches
* band-limit what reaches them. One summary point keeps every device's share in the integrated plot.
noise v(xstage.xnextp.hold,xstage.xnextn.hold) vnin dec 20 1k 10g 1
let onoise_total_v = onoise_total
echo "onoise_total_v = $&onoise_total_v"
print all > noise_devices.txt
.endc
.end
