* ragtempsense comparator

.subckt ragtempsense_comparator VDD VSS INP INN VCM IB AZ1 AZ2 TOPRST LATCH LP DEC

* local drivers and complements
XDlp0 lp_b LP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDlp1 lp_b LP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDlp2 lp_d lp_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDlp3 lp_d lp_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDaz10 az1_b AZ1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDaz11 az1_b AZ1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDaz12 az1_d az1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDaz13 az1_d az1_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDaz20 az2_b AZ2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDaz21 az2_b AZ2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDaz22 az2_d az2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDaz23 az2_d az2_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDrst0 toprst_b TOPRST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDrst1 toprst_b TOPRST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDla0 latch_b LATCH VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDla1 latch_b LATCH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDla2 latch_d latch_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tail and four resets
XDla3 latch_d latch_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias mirror
* Each tail is built from 1 uA units, and only the units on IB stay on in low-power mode.
XB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA unit, long for output resistance
XB1 bias_fast lp_b IB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2 bias_fast lp_d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VCM generator
* VCM is a copy of the stage 1 input at its own current density, lifted by 0.25 V across a
* resistor, so the tail keeps its headroom as the threshold moves over the corners.
* A source follower drives VCM from that level through a matched diode. Seen straight through
* the resistor, VCM took about 4 us to pull TOP and INN back after a disturbance, longer than
* the sampling phase in fast mode.
XV0 pbias IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half unit, 0.5 uA
XV1 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, so the sources below need little headroom
XV2 vcm_gate pbias VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two copies, 1 uA, 0.24 V from VDD at ss and 0 C
XV3 vcm_gate pbias VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XV7 vcm_gate vcm_gate vcm_level VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copy of the follower, wide for weak inversion and headroom
XV4 vcm_level vcm_level vcm_source VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=1.5 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58  $ stage 1 density at 1 uA
XV5 vcm_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250  $ 250 kohm
XV8 VDD vcm_gate VCM VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 45 kohm at 1 uA, so 0.6 us on TOP and INN
XV9 VCM IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA unit, equal to the diode current
XV6 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF takes the first charge when TOP and INN reconnect

* load current sources
* PMOS sources carry half of each pair current, so the load resistors drop only about 0.5 V and
* the preamp keeps its headroom at 1.62 V and 100 C. They follow LP through their feed units.
XF0 pbleed IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ quarter units, 1 uA in all
XF1 pbleed bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2 pbleed bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3 pbleed bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0 pbleed pbleed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA unit, long for low noise
XP10 out1n pbleed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 units a side
XP11 out1n pbleed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP12 out1n pbleed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP13 out1n pbleed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP14 out1p pbleed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP15 out1p pbleed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP16 out1p pbleed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP17 out1p pbleed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP20 out2n pbleed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 unit a side
XP21 out2p pbleed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 1 tail
XT100 tail1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 units, 4 in low-power mode
XT101 tail1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT102 tail1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT103 tail1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT104 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT105 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT106 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT107 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT108 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT109 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT110 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT111 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT112 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT113 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT114 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT115 tail1 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 1 pair and loads
* The loads follow LP: the upper segment is shorted in fast mode and gives the fourfold
* resistance at quarter current, so the gain stays about 18 in both modes.
XA10 out1n INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=1.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ lvt for low flicker, wide for weak inversion
XA11 out1p INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=1.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XR10 load1n out1n VSS sky130_fd_pr__res_high_po w=0.35 l=125.5  $ 126 kohm, 4 of the 8 uA
XR11 load1p out1p VSS sky130_fd_pr__res_high_po w=0.35 l=125.5
XR12 VDD load1n VSS sky130_fd_pr__res_high_po w=0.35 l=379  $ 378 kohm more at quarter current
XR13 VDD load1p VSS sky130_fd_pr__res_high_po w=0.35 l=379
XS10 load1n lp_d VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a few kohm against 126 kohm
XS11 load1p lp_d VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC10 out1p out1n sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ sets the noise bandwidth, 1.5 MHz for both stages

* stage 1 offset storage
XC11 out1n in2n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF against 60 fF at the stage 2 gates
XC12 out1p in2p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XZ10 in2n az1_d VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ least charge, VCM down to 0.65 V
XZ11 in2p az1_d VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage 2 tail
XT20 tail2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 units, 1 in low-power mode
XT21 tail2 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT22 tail2 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT23 tail2 bias_fast VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2 pair and loads
XA20 out2n in2p tail2 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ small gates against the storage capacitors
XA21 out2p in2n tail2 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR20 load2n out2n VSS sky130_fd_pr__res_high_po w=0.35 l=518  $ 516 kohm, 1 of the 2 uA
XR21 load2p out2p VSS sky130_fd_pr__res_high_po w=0.35 l=518
XR22 VDD load2n VSS sky130_fd_pr__res_high_po w=0.35 l=1556  $ 1.55 Mohm more at quarter current
XR23 VDD load2p VSS sky130_fd_pr__res_high_po w=0.35 l=1556
XS20 load2n lp_d VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS21 load2p lp_d VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC20 out2p out2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 32 fF

* stage 2 offset storage
* The capacitors to VSS halve the stage 2 swing at the latch gates. At full swing latp fell to
* -0.28 V at ff and 100 C, the off AZ2 switch conducted and the stored offset moved by about
* 0.4 mV at TOP for the rest of the conversion.
XC21 out2p latp sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ 150 fF against the latch gates
XC22 out2n latn sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XC23 latp VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ equal to the coupling capacitor, latp stays above 0.2 V
XC24 latn VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XZ20 latp az2_d VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZ21 latn az2_d VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INN dummy
* This is the TOP reset gate of the DAC on the same capacitance, driven the same way, so INN
* takes the injection, leakage and kickback that TOP takes.
XN0 INN TOPRST VCM VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 INN toprst_b VCM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 INN VSS sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8  $ 5.6 pF, the DAC seen from TOP

* StrongARM latch
XL0 ltail latch_d VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1 dp latp ltail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.7 mV sigma each, against a preamp gain of about 140 to the latch
XL2 dn latn ltail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 qn qp dp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4 qp qn dn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5 qn qp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6 qp qn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL7 qn latch_d VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XL8 qp latch_d VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XL9 dp latch_d VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XL10 dn latch_d VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SR latch and output
* The latch outputs rest high while LATCH is low, so the NOR pair holds DEC until the next
* decision. AZ2 sets DEC to 1 while sampling, which also keeps the operating point off the
* balanced state of the pair.
XQ0 setn qn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1 setn qn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ2 setp qp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3 setp qp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ4 hold setn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ5 hold hold_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ6 hold_mid setn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ7 hold hold_b hold_mid VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ8 hold_b setp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ9 hold_b hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ16 hold_b az2_d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ17 hold_b_top az2_d VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ10 hold_b_mid setp hold_b_top VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ11 hold_b hold hold_b_mid VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ12 DEC hold_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ13 DEC hold_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ14 hold_load hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ balances the output inverter
XQ15 hold_load hold VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire loads
Cwire_out1p out1p VSS 10f
Cwire_out1n out1n VSS 10f
Cwire_in2p in2p VSS 3f
Cwire_in2n in2n VSS 3f
Cwire_out2p out2p VSS 5f
Cwire_out2n out2n VSS 5f
Cwire_latp latp VSS 2f
Cwire_latn latn VSS 2f
Cwire_tail1 tail1 VSS 5f
Cwire_tail2 tail2 VSS 3f
Cwire_ib IB VSS 10f
Cwire_bias_fast bias_fast VSS 10f
Cwire_pbleed pbleed VSS 5f
Cwire_vcm VCM VSS 10f
Cwire_vcm_gate vcm_gate VSS 3f
Cwire_vcm_level vcm_level VSS 3f
Cwire_inn INN VSS 20f
Cwire_qp qp VSS 2f
Cwire_qn qn VSS 2f
Cwire_az1 az1_d VSS 3f
Cwire_az2 az2_d VSS 3f
Cwire_latch latch_d VSS 3f
Cwire_dec DEC VSS 3f

.ends ragtempsense_comparator
