ragtempsense supply power, whole macro with the control as kit-cell transistors

.include cells/ragtempsense_analog.spice
.include cells/ragtempsense.spice
.include build/synth/ragtempsense_control_gates.spice
.include iptat.inc

* clock period by mode
.param tclk = {1e-6 + 9e-6*lpmode}

* run length: the first conversion after START, measured
* The core starts from its operating point, and idle leaves the DAC in the state that each
* return to sampling leaves it in, so the first conversion draws what later ones draw.
.tran {tclk/100} {18.6*tclk}

* Tighten the truncation error control, because with the default trtol of 7 ngspice integrated
* the flip-flops of the gate-level control wrongly when the DAC bits and LATCH switched.
.option trtol=1

* parameters as nodes for the control block
Vparam_vdd param_vdd 0 {vdd}
Vparam_tclk param_tclk 0 {tclk}

* supply with on-die decoupling
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Cdecouple vdd 0 1n

* host inputs through a source impedance
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_src clk 100
Vstart start_src 0 pwl(0 0 {2*tclk} 0 {2*tclk+2n} {vdd})
Rstart start_src start 100
Vmode mode_src 0 {lpmode*vdd}
Rmode mode_src mode 100
Vdem dem_src 0 0
Rdem dem_src dem 100

* macro
Xmacro vdd 0 clk start mode dem code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done phase ragtempsense

* host load on the outputs
Ccode9 code9 0 10f
Ccode8 code8 0 10f
Ccode7 code7 0 10f
Ccode6 code6 0 10f
Ccode5 code5 0 10f
Ccode4 code4 0 10f
Ccode3 code3 0 10f
Ccode2 code2 0 10f
Ccode1 code1 0 10f
Ccode0 code0 0 10f
Cdone done 0 10f
Cphase phase 0 10f

.control
save param_vdd param_tclk i(Vsupply) v(xmacro.xanalog.veb1) v(xmacro.xanalog.veb2)
+ v(xmacro.xanalog.toprst_drv) v(xmacro.xanalog.latch_drv) v(xmacro.xanalog.xcore.ptat) v(iptat_replica) i(viptat_replica) code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done
run
let tclk_v = v(param_tclk)[0]
let vdd_v = v(param_vdd)[0]

* first conversion, cycles 0 to 13 from 4.5 T
let tfrom = 4.5*tclk_v
let tto = 18.5*tclk_v
meas tran current avg i(Vsupply) from=$&tfrom to=$&tto
let tread = 18.2*tclk_v
meas tran done_seen find v(done) at=$&tread
let code_bits = (512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/vdd_v
meas tran code find code_bits at=$&tread
let iptat = 1e6 * v(xmacro.xanalog.xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)
meas tran iptat_ua find iptat at=$&tread

* code of the same run: V_EB1 before TOPRST falls, V_EB2 at the last LATCH rise
let half = vdd_v/2
let trst_lo = 6*tclk_v
let trst_hi = 7*tclk_v
meas tran t_rst when v(xmacro.xanalog.toprst_drv)=$&half fall=1 from=$&trst_lo to=$&trst_hi
let tlatch_lo = 16.8*tclk_v
let tlatch_hi = 17.2*tclk_v
meas tran t_latch when v(xmacro.xanalog.latch_drv)=$&half rise=1 from=$&tlatch_lo to=$&tlatch_hi
let t_veb1 = t_rst - 20e-9
meas tran veb1_v find v(xmacro.xanalog.veb1) at=$&t_veb1
meas tran veb2_v find v(xmacro.xanalog.veb2) at=t_latch
let ideal = 6144*(veb1_v - veb2_v)/veb2_v
let code_error = code - ideal

let power = -1e6*current*vdd_v
* void the figure when the core rests outside its current window, the control lost its count,
* or the code is off by more than 4 LSB
if (iptat_ua < 0.5) | (iptat_ua > 2) | (done_seen < 0.5*vdd_v) | (abs(code_error) > 4)
  let power = 1e6
end
echo "power_uw = $&power"
echo "code = $&code"
echo "ideal_code = $&ideal"
echo "code_error_lsb = $&code_error"
echo "done_v = $&done_seen"
echo "iptat_ua = $&iptat_ua"
.endc
.end
