ragtempsense first conversion after the supply ramp, whole macro with the control in co-simulation

.include cells/ragtempsense_analog.spice
.include iptat.inc

* fast mode
.param tclk = 1e-6

* supply ramp with on-die decoupling
Vsupply vsupply 0 pwl(0 0 10u {vdd})
Rsupply vsupply vdd 0.5
Cdecouple vdd 0 1n

* host inputs through a source impedance, START high 20 us after the ramp
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_src clk 100
Cclk clk 0 5f
Vstart start_src 0 pwl(0 0 30u 0 {30u+2n} {vdd})
Rstart start_src start 100
Cstart start 0 5f
Vmode mode_src 0 0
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
* The co-simulated control loads once a run, so the settled bias comes from the third
* conversion of the same transient rather than from an operating point.
save v(xana.veb1) v(xana.veb2) v(xana.toprst_drv) v(xana.latch_drv) v(vdd)
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done v(xana.xcore.ptat) v(iptat_replica) i(viptat_replica)
echo "ramping the supply"
tran 5n 74.4u
let half = v(vdd)[length(v(vdd))-1]/2
let code_v = 512*c9 + 256*c8 + 128*c7 + 64*c6 + 32*c5 + 16*c4 + 8*c3 + 4*c2 + 2*c1 + c0
let iptat = 1e6 * v(xana.xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)

* first conversion: TOPRST falls at 34.5 us, last LATCH rise at 45 us, DONE at 46 us
meas tran code find code_v at=46.2u
meas tran done_seen find done at=46.2u
meas tran t_rst when v(xana.toprst_drv)=$&half fall=1 from=34u to=35u
meas tran t_latch when v(xana.latch_drv)=$&half rise=1 from=44.8u to=45.2u
let t_veb1 = t_rst - 20e-9
meas tran veb1_v find v(xana.veb1) at=$&t_veb1
meas tran veb2_v find v(xana.veb2) at=t_latch

* third conversion, 28 us later, as the settled reference
meas tran t_rst_settled when v(xana.toprst_drv)=$&half fall=1 from=62u to=63u
meas tran t_latch_settled when v(xana.latch_drv)=$&half rise=1 from=72.8u to=73.2u
let t_veb1_settled = t_rst_settled - 20e-9
meas tran veb1_settled find v(xana.veb1) at=$&t_veb1_settled
meas tran veb2_settled find v(xana.veb2) at=t_latch_settled
meas tran done_settled find done at=74.2u
meas tran iptat_ua find iptat at=74.2u

* code against the same run and against the settled bias
let ideal = 6144*(veb1_v - veb2_v)/veb2_v
let ideal_settled = 6144*(veb1_settled - veb2_settled)/veb2_settled
let error = code - ideal
let settled_error = code - ideal_settled
if (iptat_ua < 0.5) | (iptat_ua > 2) | (done_seen < 0.5) | (done_settled < 0.5)
  let error = 1e3
  let settled_error = 1e3
end
let veb2_shift = 1e3*(veb2_v - veb2_settled)
let dveb_shift = 1e6*((veb1_v - veb2_v) - (veb1_settled - veb2_settled))
echo "code = $&code"
echo "ideal_code = $&ideal"
echo "settled_code = $&ideal_settled"
echo "code_error_lsb = $&error"
echo "settled_error_lsb = $&settled_error"
echo "veb2_shift_mv = $&veb2_shift"
echo "dveb_shift_uv = $&dveb_shift"
echo "iptat_ua = $&iptat_ua"
.endc
.end
