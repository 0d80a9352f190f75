ragtempsense reference buffer loop gain and MSB settling

.include iptat.inc

.param lpmode=0

* timing, ten times slower in low-power mode
.param tk = {1 + 9*lpmode}
.param tstep = {1n*tk}
.param trst = {0.2u*tk}
.param taz1 = {0.35u*tk}
.param tb9 = {0.5u*tk}
.param tset = {0.4u*tk}
.param tend = {2.5u*tk}

* parameters as nodes for the control block
Vparam_tstep param_tstep 0 {tstep}
Vparam_tb9 param_tb9 0 {tb9}
Vparam_tset param_tset 0 {tset}
Vparam_tend param_tend 0 {tend}

* supply
Vdd vdd 0 {vdd}

* core
Xcore vdd 0 veb1 veb2 ibuf ibcmp 0 ragtempsense_core

* buffer, loop broken at its output before INN
* Tian's double injection: Vinj in series and Iinj into the amplifier side, both zero at DC, so the
* operating point and the transient see the closed follower.
Xbuffer vdd 0 veb2 vref ampout ibuf lp ragtempsense_buffer
Vinj vref ampout dc 0 ac 0
Iinj 0 ampout dc 0 ac 0

* dac, VEB2 on the core's own pnp node
Xdac vdd 0 veb1 veb2 vref vcm top sample toprst b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 ragtempsense_dac

* comparator on TOP, its VCM generator on the dac's VCM and its bias from the core
Xcmp vdd 0 top inn vcm ibcmp az1 az2 toprst latch lp dec ragtempsense_comparator
Xdec_load dec 0 0 vdd vdd dec_out sky130_fd_sc_hd__buf_2

* estimated wire loads between blocks
Cwire_veb2 veb2 0 30f
Cwire_vref vref 0 30f
Cwire_ibuf ibuf 0 10f
Cwire_ibcmp ibcmp 0 10f
Cwire_vcm vcm 0 20f
Cwire_top top 0 20f

* logic levels through kit buffers
* Each dc value sets the loop-gain operating point (top code, TOP released) and each pwl drives the
* transient (TOP reset, then released, then B9 alone). AZ1 and AZ2 are released after TOPRST in
* the order of a conversion, AZ2 on the B9 edge. LATCH stays low, because in a conversion it
* rises only after the settling read.
Vlp lp_src 0 {lpmode*vdd}
Vsample sample_src 0 0
Vtoprst toprst_src 0 dc 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
Vaz1 az1_src 0 dc 0 pwl(0 {vdd} {taz1} {vdd} {taz1+1n} 0)
Vaz2 az2_src 0 dc 0 pwl(0 {vdd} {tb9} {vdd} {tb9+1n} 0)
Vlatch latch_src 0 0
Vb9 b9_src 0 dc {vdd} pwl(0 0 {tb9} 0 {tb9+1n} {vdd})
Vbits bits_src 0 dc {vdd} pwl(0 0 1 0)
Xdrv_lp lp_src 0 0 vdd vdd lp sky130_fd_sc_hd__buf_2
Xdrv_sample sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xdrv_toprst toprst_src 0 0 vdd vdd toprst sky130_fd_sc_hd__buf_2
Xdrv_az1 az1_src 0 0 vdd vdd az1 sky130_fd_sc_hd__buf_2
Xdrv_az2 az2_src 0 0 vdd vdd az2 sky130_fd_sc_hd__buf_2
Xdrv_latch latch_src 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
Xdrv_b9 b9_src 0 0 vdd vdd b9 sky130_fd_sc_hd__buf_2
Xdrv_b8 bits_src 0 0 vdd vdd b8 sky130_fd_sc_hd__buf_2
Xdrv_b7 bits_src 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2
Xdrv_b6 bits_src 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
Xdrv_b5 bits_src 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xdrv_b4 bits_src 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xdrv_b3 bits_src 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xdrv_b2 bits_src 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xdrv_b1 bits_src 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xdrv_b0 bits_src 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

.control
set units=degrees
save vref veb2 top vcm ampout vinj#branch param_tstep param_tb9 param_tset param_tend
+ v(xcore.ptat) v(iptat_replica) i(viptat_replica)

* read the operating point at top code
echo "buffer_loop: operating point"
op
let iptat_ua = 1e6 * v(xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)
let tmeas = v(param_tb9) + v(param_tset)
let tend = v(param_tend)
let tstop = tend + 20*v(param_tstep)
set iptat = $&iptat_ua
set tstep = $&v(param_tstep)
set tmeas = $&tmeas
set tend = $&tend
set tstop = $&tstop
echo "buffer_loop: vref $&v(vref) V, veb2 $&v(veb2) V, top $&v(top) V, vcm $&v(vcm) V"

* inject a voltage
echo "buffer_loop: ac, voltage injection"
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 1 1g
set vplot = $curplot

* inject a current
echo "buffer_loop: ac, current injection"
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g

* combine both into the loop gain
let tv = -{$vplot}.v(ampout)/{$vplot}.v(vref)
let ti = -(i(vinj) + 1)/i(vinj)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = cph(t)
meas ac crossing_hz when tmag=1 fall=1
meas ac crossing_phase_deg find tph when tmag=1 fall=1
let ugf = crossing_hz/1e6
let pm = 180 + crossing_phase_deg
let a0 = db(tmag[0])
set ugf = $&ugf
set pm = $&pm
set a0 = $&a0

* step the MSB with the loop closed
echo "buffer_loop: transient, MSB step"
tran $tstep $tstop
meas tran vref_settle_v find v(vref) at=$tmeas
meas tran vref_final_v find v(vref) at=$tend
let settle_error_pct = 100*abs(vref_settle_v - vref_final_v)/vref_final_v
let iptat_ua = $iptat
let ugf_mhz = $ugf
let phase_margin_deg = $pm
let dc_gain_db = $a0

* void the figures when the core rests outside its current window
if (iptat_ua < 0.5) | (iptat_ua > 2)
  echo "buffer_loop: iptat outside 0.5 to 2 uA, figures voided"
  let phase_margin_deg = -1
  let ugf_mhz = -1
  let settle_error_pct = 100
end

echo "iptat_ua = $&iptat_ua"
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "settle_error_pct = $&settle_error_pct"
.endc

.end
