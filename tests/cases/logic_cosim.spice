MDAC decision logic in d_cosim between adc_bridge inputs and sky130 buffer outputs
* Run from the project root after make logic.

.option scale=1e-6
.param vdd=1.8
.temp 27

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* Decision sequence, one step every 20 ns
* The decisions change 2 ns into a step, latch rises 10 ns into it and the outputs are read 2 ns after latch.
*
*   step   dec[5:0]   code
*   1      000000     0
*   2      111111     6
*   3      000001     1
*   4      011111     5
*   5      000011     2
*   6      001111     4
*   7      000111     3
*   8      011101     5     lone 0 in dec[1]
*   9      111111     3     rst_n low from 163 to 176 ns, across the latch edge at 170 ns
*   10     010011     2     lone 1 in dec[4]
*   11     111110     6     lone 0 in dec[0]
*   12     100111     3     lone 1 in dec[5]
vlatch in_latch 0 pulse(0 {vdd} 10n 100p 100p 5n 20n)
vrst in_rst_n 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 176n 0 176.1n {vdd})
vdec5 in_dec5 0 pwl(0 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 162n 0 162.1n {vdd} 182n {vdd} 182.1n 0
+ 202n 0 202.1n {vdd})
vdec4 in_dec4 0 pwl(0 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 62n 0 62.1n {vdd} 82n {vdd} 82.1n 0
+ 142n 0 142.1n {vdd} 222n {vdd} 222.1n 0)
vdec3 in_dec3 0 pwl(0 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 62n 0 62.1n {vdd} 82n {vdd} 82.1n 0
+ 102n 0 102.1n {vdd} 122n {vdd} 122.1n 0 142n 0 142.1n {vdd} 182n {vdd} 182.1n 0 202n 0 202.1n {vdd}
+ 222n {vdd} 222.1n 0)
vdec2 in_dec2 0 pwl(0 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 62n 0 62.1n {vdd} 82n {vdd} 82.1n 0
+ 102n 0 102.1n {vdd} 182n {vdd} 182.1n 0 202n 0 202.1n {vdd})
vdec1 in_dec1 0 pwl(0 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 62n 0 62.1n {vdd} 142n {vdd} 142.1n 0
+ 162n 0 162.1n {vdd})
vdec0 in_dec0 0 pwl(0 0 22n 0 22.1n {vdd} 202n {vdd} 202.1n 0 222n 0 222.1n {vdd})

* Inputs to the digital domain
ain [in_rst_n in_latch in_dec5 in_dec4 in_dec3 in_dec2 in_dec1 in_dec0]
+ [rst_n latch dec5 dec4 dec3 dec2 dec1 dec0] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)

* Logic, from the library that make logic builds
* The first node of each port list is the vector's MSB (din[7] and dout[8]).
alogic [rst_n latch dec5 dec4 dec3 dec2 dec1 dec0]
+ [d_code2 d_code1 d_code0 d_dn2 d_dn1 d_dn0 d_dp2 d_dp1 d_dp0] stage_logic
.model stage_logic d_cosim(simulation="build/cosim/mdac_cosim.so" delay=100p)

* Outputs back to analog
aout [d_code2 d_code1 d_code0 d_dn2 d_dn1 d_dn0 d_dp2 d_dp1 d_dp0]
+ [pre_code2 pre_code1 pre_code0 pre_dn2 pre_dn1 pre_dn0 pre_dp2 pre_dp1 pre_dp0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* Kit buffers
xbuf_code2 pre_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 pre_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 pre_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_dn2 pre_dn2 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbuf_dn1 pre_dn1 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbuf_dn0 pre_dn0 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2
xbuf_dp2 pre_dp2 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_2
xbuf_dp1 pre_dp1 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_2
xbuf_dp0 pre_dp0 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_2

* Estimated wire loads, with the input of a DAC driver
cload_code2 code2 0 10f
cload_code1 code1 0 10f
cload_code0 code0 0 10f
cload_dn2 dn2 0 10f
cload_dn1 dn1 0 10f
cload_dn0 dn0 0 10f
cload_dp2 dp2 0 10f
cload_dp1 dp1 0 10f
cload_dp0 dp0 0 10f

.control
set num_threads=1
save code2 code1 code0 dn2 dn1 dn0 dp2 dp1 dp0
tran 20p 240n 0 200p

* Read times: before the first edge, 2 ns after each edge, and during reset
compose read_at values 5n 12n 32n 52n 72n 92n 112n 132n 152n 168n 172n 192n 212n 232n
let index = 0
let unsettled = 0

foreach label start 1 2 3 4 5 6 7 8 reset 9 10 11 12
  let at = read_at[index]
  let word = 0
  foreach node code2 code1 code0 dn2 dn1 dn0 dp2 dp1 dp0
    * A failed meas would keep the old value, so each read starts from mid-rail and counts as unsettled.
    let level = 0.9
    meas tran level find v($node) at=$&at
    let word = 2 * word + (level gt 0.9)
    let unsettled = unsettled + ((level gt 0.18) and (level lt 1.62))
  end
  let code = floor(word / 64)
  let dn = floor(word / 8) - 8 * code
  let dp = word - 8 * floor(word / 8)
  echo code_$label = $&code
  echo dn_$label = $&dn
  echo dp_$label = $&dp
  let index = index + 1
end

echo unsettled = $&unsettled
.endc

.end
