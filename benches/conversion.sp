ragtempsense conversion, whole macro with the control in co-simulation

.include cells/ragtempsense_analog.spice
.include iptat.inc

* clock period by mode
.param tclk = {1e-6 + 9e-6*lpmode}

* run length: two conversions, the second judged
.tran {tclk/200} {32.4*tclk}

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
Cclk clk 0 5f
Vstart start_src 0 pwl(0 0 {2*tclk} 0 {2*tclk+2n} {vdd})
Rstart start_src start 100
Cstart start 0 5f
Vmode mode_src 0 {lpmode*vdd}
Rmode mode_src mode 100
Cmode mode 0 5f
Vdem dem_src 0 0
Rdem dem_src dem 100
Cdem dem 0 5f

* analog section
Xana vdd 0 sample toprst az1 az2 latch lp swap b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 dec ragtempsense_analog

* control in co-simulation
aadc [clk start mode dem dec] [clk_d start_d mode_d dem_d dec_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
actl [clk_d start_d mode_d dem_d dec_d] [c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d phase_d
+ sample_d toprst_d az1_d az2_d latch_d lp_d swap_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ragtempsense_control.vvp"]
adac [sample_d toprst_d az1_d az2_d latch_d lp_d swap_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d]
+ [sample toprst az1 az2 latch lp swap b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* code readout
aread [c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d phase_d] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done phase] bridge_read
.model bridge_read dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

.control
save param_vdd param_tclk v(xana.veb1) v(xana.veb2) v(xana.vref) v(xana.toprst_drv) v(xana.latch_drv) v(xana.b9_drv)
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done v(xana.xcore.ptat) v(iptat_replica) i(viptat_replica)
run
let tclk_v = v(param_tclk)[0]
let half = v(param_vdd)[0]/2

* second conversion: DONE at 32 T, TOPRST falls at 20.5 T, last LATCH rise at 31 T
let code_v = 512*c9 + 256*c8 + 128*c7 + 64*c6 + 32*c5 + 16*c4 + 8*c3 + 4*c2 + 2*c1 + c0
let tread = 32.2*tclk_v
meas tran code find code_v at=$&tread
meas tran done_seen find done at=$&tread
let trst_lo = 20*tclk_v
let trst_hi = 21*tclk_v
meas tran t_rst when v(xana.toprst_drv)=$&half fall=1 from=$&trst_lo to=$&trst_hi
let tlatch_lo = 30.8*tclk_v
let tlatch_hi = 31.2*tclk_v
meas tran t_latch when v(xana.latch_drv)=$&half rise=1 from=$&tlatch_lo to=$&tlatch_hi
* Read V_EB1 20 ns before TOPRST falls, because the release of the reset switch dips the pnp
* node by 0.2 to 0.3 mV for about 50 ns and the figure would then follow the time steps.
let t_veb1 = t_rst - 20e-9
meas tran veb1_v find v(xana.veb1) at=$&t_veb1
meas tran veb2_v find v(xana.veb2) at=t_latch
meas tran vref_v find v(xana.vref) at=t_latch

* reference overshoot after B9 of the second conversion
let tb9_lo = 21.4*tclk_v
let tb9_hi = 21.7*tclk_v
meas tran t_b9 when v(xana.b9_drv)=$&half rise=1 from=$&tb9_lo to=$&tb9_hi
let tsettled = 22*tclk_v
meas tran vref_settled find v(xana.vref) at=$&tsettled
meas tran vref_peak max v(xana.vref) from=t_b9 to=$&tsettled
meas tran vref_dip min v(xana.vref) from=t_b9 to=$&tsettled

let iptat = 1e6 * v(xana.xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)
meas tran iptat_ua find iptat at=$&tread
let ideal = 6144*(veb1_v - veb2_v)/veb2_v
let error = code - ideal
* the charge balance itself, against the buffered reference, with the truncation's half LSB
let ideal_vref = 6144*(veb1_v - veb2_v)/vref_v
let vref_error = code + 0.5 - ideal_vref
* void the figure when the core rests outside its current window or DONE was missed
if (iptat_ua < 0.5) | (iptat_ua > 2) | (done_seen < 0.5)
  let error = 1e3
  let vref_error = 1e3
end
let dveb = 1e3*(veb1_v - veb2_v)
let overshoot = 1e3*(vref_peak - vref_settled)
let dip = 1e3*(vref_settled - vref_dip)
echo "code = $&code"
echo "ideal_code = $&ideal"
echo "code_error_lsb = $&error"
echo "vref_error_lsb = $&vref_error"
echo "dveb_mv = $&dveb"
echo "vref_overshoot_mv = $&overshoot"
echo "vref_dip_mv = $&dip"
echo "iptat_ua = $&iptat_ua"
.endc
.end
