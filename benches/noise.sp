comparator preamp noise in the amplify phase, dac as source
* ngspice has no periodic noise analysis, so the noise of the clocked preamp is an estimate
* from .noise at the operating point of the amplify phase: AZ1, AZ2 and TOPRST released,
* LATCH low.

.include iptat.inc

.param lpmode=0
.param veb1_level=0.62
.param vref_level=0.57

* supply
Vdd vdd 0 {vdd}

* pnp nodes and reference, the AC stimulus on VEB2
* The source resistors are noiseless, because the noise of the pnp nodes belongs to the core
* and not to the preamp.
Vveb1 veb1_source 0 {veb1_level}
Rveb1 veb1_source veb1 13k noisy=0
Vveb2 veb2_source 0 dc {veb1_level} ac 1
Rveb2 veb2_source veb2 13k noisy=0
Vvref vref_source 0 {vref_level}
Rvref vref_source vref 13k noisy=0

* bias from the sensor core, its IBUF output into a diode like the buffer's
Xcore vdd 0 core_veb1 core_veb2 core_ibuf ib 0 ragtempsense_core
Xbufbias core_ibuf core_ibuf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplify phase through kit buffers
Vlow low 0 0
Vlp lp_in 0 {lpmode*vdd}
Xbuf_sample low 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xbuf_toprst low 0 0 vdd vdd toprst sky130_fd_sc_hd__buf_2
Xbuf_az1 low 0 0 vdd vdd az1 sky130_fd_sc_hd__buf_2
Xbuf_az2 low 0 0 vdd vdd az2 sky130_fd_sc_hd__buf_2
Xbuf_latch low 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
Xbuf_lp lp_in 0 0 vdd vdd lp sky130_fd_sc_hd__buf_2
Xbuf_bits low 0 0 vdd vdd bits sky130_fd_sc_hd__buf_2

* device under test
Xdac vdd 0 veb1 veb2 vref vcm top sample toprst bits bits bits bits bits bits bits bits bits bits ragtempsense_dac
Xcmp vdd 0 top inn vcm ib az1 az2 toprst latch lp dec ragtempsense_comparator
Xdec_load dec 0 0 vdd vdd dec_out sky130_fd_sc_hd__buf_2

* hold the released nodes at VCM
* With every reset switch open these nodes have no DC path. Noiseless 1 Gohm resistors give
* them the VCM level they were released at, and their corner stays below 1 kHz.
Rhold_top top vcm 1g noisy=0
Rhold_inn inn vcm 1g noisy=0
Rhold_in2p xcmp.in2p vcm 1g noisy=0
Rhold_in2n xcmp.in2n vcm 1g noisy=0
Rhold_latp xcmp.latp vcm 1g noisy=0
Rhold_latn xcmp.latn vcm 1g noisy=0

* Use the Sparse solver, because KLU breaks .noise.
.option sparse

.control
set num_threads=1
set sqrnoise

* bias check
op
let iptat_ua = 1e6 * v(xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)
set iptat_ua = "$&iptat_ua"

* gain of each stage at 100 kHz
ac dec 20 10k 1g
let input = v(top) - v(inn)
let stage1 = v(xcmp.out1p) - v(xcmp.out1n)
let stage2 = v(xcmp.out2p) - v(xcmp.out2n)
let gain_stage1 = mag(stage1)/mag(input)
let gain_stage2 = mag(stage2)/mag(stage1)
let gain_total = mag(stage2)/mag(input)
meas ac gain1 find gain_stage1 at=100k
meas ac gain2 find gain_stage2 at=100k
meas ac gain12 find gain_total at=100k
let corner_gain = gain12/sqrt(2)
meas ac bandwidth when gain_total=corner_gain fall=1
set gain1 = "$&gain1"
set gain2 = "$&gain2"
set gain12 = "$&gain12"
set bandwidth = "$&bandwidth"
echo "preamp gains: $gain1 and $gain2, bandwidth $bandwidth Hz"

* output noise over the preamp band
* Integrate from 10 kHz, because the output offset storage cancels noise well below the
* conversion rate, up to 1 GHz, far past the preamp poles.
noise v(xcmp.out2p,xcmp.out2n) Vveb2 dec 20 10k 1g
setplot noise2
let input_noise_uv = 1e6*sqrt(onoise_total)/$gain12
let bandwidth_mhz = $bandwidth/1e6
echo "gain1 = $gain1"
echo "gain2 = $gain2"
echo "bandwidth_mhz = $&bandwidth_mhz"
* A core outside its current window fails the row.
if ($iptat_ua lt 0.5) or ($iptat_ua gt 2)
  let input_noise_uv = 1e6
  echo "PTAT current outside 0.5 to 2 uA"
end
echo "iptat_ua = $iptat_ua"
echo "input_noise_uv = $&input_noise_uv"
.endc
.end
