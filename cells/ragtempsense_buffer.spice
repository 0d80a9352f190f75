* ragtempsense reference buffer

.subckt ragtempsense_buffer_amp VDD VSS INP INN OUT IB LP

* make the mode complement
XINVP LPB LP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XINVN LPB LP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* sink the core current
XMREF IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 uA per square, weak inversion for a low tail VDSAT

* switch the fast-mode gate line
XSWB IB LPB BSW VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a static gate voltage only
XSWL BSW LP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the fast-mode gates off in low power

* bias the input tail
XMTA TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 uA, always on
XMTB TAIL BSW VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 2.25 uA more in fast mode

* sense the input
XM1 STG1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ weak inversion keeps the tail 70 mV clear at 0.49 V in
XM2 DIO INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ matches XM1

* load the input pair
XM3 DIO DIO VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, so the mirror pole stays far above the crossover
XM4 STG1 DIO VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM3

* drive the output
XM5 OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.5 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32 $ six times XM4 for zero systematic offset at 9 uA
XMSA OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 2.25 uA, always on
XMSB OUT BSW VSS VSS sky130_fd_pr__nfet_01v8 W=27 L=1 nf=3 ad=5.22 as=5.22 pd=10.16 ps=10.16 $ 6.75 uA more in fast mode

* compensate
* RZA is about four times 1/gm of XM5, not the usual 1/gm. The zero then lands near the output pole
* and wins back the phase that the dac's positive path through C_in takes. Low power adds RZB.
XCC STG1 ZA sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.46 pF, about 13 MHz with the input pair
XRZA ZA ZB VSS sky130_fd_pr__res_high_po W=0.69 L=55 $ about 26 kohm
XRZB ZB OUT VSS sky130_fd_pr__res_high_po W=0.69 L=110 $ about 52 kohm more at quarter bias
XSWZ ZB LPB OUT VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 to 1 kohm, small against RZA

* estimated wire loads
Cwire_stg1 STG1 VSS 3f
Cwire_dio DIO VSS 2f
Cwire_tail TAIL VSS 2f
Cwire_out OUT VSS 5f
Cwire_za ZA VSS 3f
Cwire_zb ZB VSS 2f
Cwire_bsw BSW VSS 2f
Cwire_lpb LPB VSS 2f

.ends ragtempsense_buffer_amp

* close the follower
.subckt ragtempsense_buffer VDD VSS IN OUT IB LP
XAMP VDD VSS IN OUT OUT IB LP ragtempsense_buffer_amp
.ends ragtempsense_buffer
