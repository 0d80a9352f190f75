ragtempsense conversion in DEM mode, whole macro with the control in co-simulation

.include cells/ragtempsense_analog.spice
.include iptat.inc

* fast mode
.param tclk = 1e-6

* run length: three conversions, SWAP 0, 1 and 0, the last two judged
.tran {tclk/200} {46.4*tclk}

* supply with on-die decoupling
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Cdecouple vdd 0 1n

* host inputs through a source impedance, DEM high from the start
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_src clk 100
Cclk clk 0 5f
Vstart start_src 0 pwl(0 0 {2*tclk} 0 {2*tclk+2n} {vdd})
Rstart start_src start 100
Cstart start 0 5f
Vmode mode_src 0 0
Rmode mode_src mode 100
Cmode mode 0 5f
Vdem dem_src 0 {vdd}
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
save v(xana.veb1) v(xana.veb2) v(xana.vref) v(xana.swap_drv)
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done phase v(xana.xcore.ptat) v(iptat_replica) i(viptat_replica)
run
let code_v = 512*c9 + 256*c8 + 128*c7 + 64*c6 + 32*c5 + 16*c4 + 8*c3 + 4*c2 + 2*c1 + c0
let iptat = 1e6 * v(xana.xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)

* read each judged conversion at its DONE, 32 T and 46 T
* The measures take short names, because ngspice prints each measure under its own name.
meas tran code2 find code_v at=32.2u
meas tran phase2 find phase at=32.2u
meas tran done2 find done at=32.2u
meas tran code3 find code_v at=46.2u
meas tran phase3 find phase at=46.2u
meas tran done3 find done at=46.2u

* check that the core's switches followed SWAP, mid-way through each conversion
meas tran swap2 find v(xana.swap_drv) at=25u
meas tran swap3 find v(xana.swap_drv) at=39u
meas tran iptat_end find iptat at=46.2u
echo "code_second = $&code2"
echo "phase_second = $&phase2"
echo "done_second = $&done2"
echo "swap_second_v = $&swap2"
echo "code_third = $&code3"
echo "phase_third = $&phase3"
echo "done_third = $&done3"
echo "swap_third_v = $&swap3"
echo "iptat_ua = $&iptat_end"
.endc
.end
