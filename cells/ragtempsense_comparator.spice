* ragtempsense comparator

.subckt ragtempsense_comparator VDD VSS INP INN VCM IB AZ1 AZ2 TOPRST LATCH LP DEC

* Sizes and junction areas follow layout/ragtempsense_comparator.py. Its dummy fingers have
* every terminal on their own rail, so LVS drops them and they are not listed here. Each
* resistor is the drawn chain of equal res_high_po segments joined on metal 1.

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
XV1 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ wide, so the sources below need little headroom
XV2 vcm_gate pbias VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ two copies, 1 uA, 0.24 V from VDD at ss and 0 C
XV3 vcm_gate pbias VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XV7 vcm_gate vcm_gate vcm_level VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ copy of the follower, wide for weak inversion and headroom
XV4 vcm_level vcm_level vcm_source VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=1.5 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16  $ stage 1 density at 1 uA
XV5_1 vcm_source v5_1 VSS sky130_fd_pr__res_high_po w=0.35 l=25  $ 250 kohm
XV5_2 v5_1 v5_2 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XV5_3 v5_2 v5_3 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XV5_4 v5_3 v5_4 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XV5_5 v5_4 v5_5 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XV5_6 v5_5 v5_6 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XV5_7 v5_6 v5_7 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XV5_8 v5_7 v5_8 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XV5_9 v5_8 v5_9 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XV5_10 v5_9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25
XV8 VDD vcm_gate VCM VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 45 kohm at 1 uA, so 0.6 us on TOP and INN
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
* Each pair device is two halves on the diagonals of a cross-coupled quad.
XA10a out1n INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74  $ lvt for low flicker, wide for weak inversion
XA10b out1n INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XA11a out1p INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XA11b out1p INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XR10_1 load1n r10_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20.915  $ 126 kohm, 4 of the 8 uA
XR10_2 r10_1 r10_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20.915
XR10_3 r10_2 r10_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20.915
XR10_4 r10_3 r10_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20.915
XR10_5 r10_4 r10_5 VSS sky130_fd_pr__res_high_po w=0.35 l=20.915
XR10_6 r10_5 out1n VSS sky130_fd_pr__res_high_po w=0.35 l=20.915
XR11_1 load1p r11_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20.915
XR11_2 r11_1 r11_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20.915
XR11_3 r11_2 r11_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20.915
XR11_4 r11_3 r11_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20.915
XR11_5 r11_4 r11_5 VSS sky130_fd_pr__res_high_po w=0.35 l=20.915
XR11_6 r11_5 out1p VSS sky130_fd_pr__res_high_po w=0.35 l=20.915
XR12_1 VDD r12_1 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69  $ 378 kohm more at quarter current
XR12_2 r12_1 r12_2 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_3 r12_2 r12_3 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_4 r12_3 r12_4 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_5 r12_4 r12_5 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_6 r12_5 r12_6 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_7 r12_6 r12_7 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_8 r12_7 r12_8 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_9 r12_8 r12_9 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_10 r12_9 r12_10 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_11 r12_10 r12_11 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_12 r12_11 r12_12 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_13 r12_12 r12_13 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_14 r12_13 r12_14 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_15 r12_14 r12_15 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR12_16 r12_15 load1n VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_1 VDD r13_1 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_2 r13_1 r13_2 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_3 r13_2 r13_3 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_4 r13_3 r13_4 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_5 r13_4 r13_5 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_6 r13_5 r13_6 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_7 r13_6 r13_7 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_8 r13_7 r13_8 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_9 r13_8 r13_9 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_10 r13_9 r13_10 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_11 r13_10 r13_11 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_12 r13_11 r13_12 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_13 r13_12 r13_13 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_14 r13_13 r13_14 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_15 r13_14 r13_15 VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
XR13_16 r13_15 load1p VSS sky130_fd_pr__res_high_po w=0.35 l=23.69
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
XA20a out2n in2p tail2 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ small gates against the storage capacitors
XA20b out2n in2p tail2 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA21a out2p in2n tail2 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA21b out2p in2n tail2 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR20_1 load2n r20_1 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9  $ 516 kohm, 1 of the 2 uA
XR20_2 r20_1 r20_2 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_3 r20_2 r20_3 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_4 r20_3 r20_4 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_5 r20_4 r20_5 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_6 r20_5 r20_6 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_7 r20_6 r20_7 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_8 r20_7 r20_8 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_9 r20_8 r20_9 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_10 r20_9 r20_10 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_11 r20_10 r20_11 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_12 r20_11 r20_12 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_13 r20_12 r20_13 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_14 r20_13 r20_14 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_15 r20_14 r20_15 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_16 r20_15 r20_16 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_17 r20_16 r20_17 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_18 r20_17 r20_18 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_19 r20_18 r20_19 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR20_20 r20_19 out2n VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_1 load2p r21_1 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_2 r21_1 r21_2 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_3 r21_2 r21_3 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_4 r21_3 r21_4 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_5 r21_4 r21_5 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_6 r21_5 r21_6 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_7 r21_6 r21_7 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_8 r21_7 r21_8 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_9 r21_8 r21_9 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_10 r21_9 r21_10 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_11 r21_10 r21_11 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_12 r21_11 r21_12 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_13 r21_12 r21_13 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_14 r21_13 r21_14 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_15 r21_14 r21_15 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_16 r21_15 r21_16 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_17 r21_16 r21_17 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_18 r21_17 r21_18 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_19 r21_18 r21_19 VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR21_20 r21_19 out2p VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XR22_1 VDD r22_1 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83  $ 1.55 Mohm more at quarter current
XR22_2 r22_1 r22_2 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_3 r22_2 r22_3 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_4 r22_3 r22_4 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_5 r22_4 r22_5 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_6 r22_5 r22_6 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_7 r22_6 r22_7 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_8 r22_7 r22_8 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_9 r22_8 r22_9 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_10 r22_9 r22_10 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_11 r22_10 r22_11 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_12 r22_11 r22_12 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_13 r22_12 r22_13 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_14 r22_13 r22_14 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_15 r22_14 r22_15 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_16 r22_15 r22_16 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_17 r22_16 r22_17 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_18 r22_17 r22_18 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_19 r22_18 r22_19 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_20 r22_19 r22_20 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_21 r22_20 r22_21 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_22 r22_21 r22_22 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_23 r22_22 r22_23 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_24 r22_23 r22_24 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_25 r22_24 r22_25 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_26 r22_25 r22_26 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_27 r22_26 r22_27 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_28 r22_27 r22_28 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_29 r22_28 r22_29 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_30 r22_29 r22_30 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_31 r22_30 r22_31 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_32 r22_31 r22_32 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_33 r22_32 r22_33 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_34 r22_33 r22_34 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_35 r22_34 r22_35 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_36 r22_35 r22_36 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_37 r22_36 r22_37 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_38 r22_37 r22_38 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_39 r22_38 r22_39 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_40 r22_39 r22_40 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_41 r22_40 r22_41 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_42 r22_41 r22_42 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_43 r22_42 r22_43 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_44 r22_43 r22_44 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_45 r22_44 r22_45 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_46 r22_45 r22_46 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_47 r22_46 r22_47 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_48 r22_47 r22_48 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_49 r22_48 r22_49 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_50 r22_49 r22_50 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_51 r22_50 r22_51 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_52 r22_51 r22_52 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_53 r22_52 r22_53 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_54 r22_53 r22_54 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_55 r22_54 r22_55 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_56 r22_55 r22_56 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_57 r22_56 r22_57 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR22_58 r22_57 load2n VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_1 VDD r23_1 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_2 r23_1 r23_2 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_3 r23_2 r23_3 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_4 r23_3 r23_4 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_5 r23_4 r23_5 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_6 r23_5 r23_6 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_7 r23_6 r23_7 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_8 r23_7 r23_8 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_9 r23_8 r23_9 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_10 r23_9 r23_10 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_11 r23_10 r23_11 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_12 r23_11 r23_12 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_13 r23_12 r23_13 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_14 r23_13 r23_14 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_15 r23_14 r23_15 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_16 r23_15 r23_16 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_17 r23_16 r23_17 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_18 r23_17 r23_18 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_19 r23_18 r23_19 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_20 r23_19 r23_20 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_21 r23_20 r23_21 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_22 r23_21 r23_22 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_23 r23_22 r23_23 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_24 r23_23 r23_24 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_25 r23_24 r23_25 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_26 r23_25 r23_26 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_27 r23_26 r23_27 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_28 r23_27 r23_28 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_29 r23_28 r23_29 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_30 r23_29 r23_30 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_31 r23_30 r23_31 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_32 r23_31 r23_32 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_33 r23_32 r23_33 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_34 r23_33 r23_34 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_35 r23_34 r23_35 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_36 r23_35 r23_36 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_37 r23_36 r23_37 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_38 r23_37 r23_38 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_39 r23_38 r23_39 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_40 r23_39 r23_40 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_41 r23_40 r23_41 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_42 r23_41 r23_42 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_43 r23_42 r23_43 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_44 r23_43 r23_44 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_45 r23_44 r23_45 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_46 r23_45 r23_46 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_47 r23_46 r23_47 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_48 r23_47 r23_48 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_49 r23_48 r23_49 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_50 r23_49 r23_50 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_51 r23_50 r23_51 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_52 r23_51 r23_52 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_53 r23_52 r23_53 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_54 r23_53 r23_54 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_55 r23_54 r23_55 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_56 r23_55 r23_56 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_57 r23_56 r23_57 VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
XR23_58 r23_57 load2p VSS sky130_fd_pr__res_high_po w=0.35 l=26.83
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


.ends ragtempsense_comparator
