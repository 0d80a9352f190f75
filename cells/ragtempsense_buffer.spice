* ragtempsense reference buffer

.subckt ragtempsense_buffer VDD VSS INP INN OUT IB LP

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
XMTB TAIL BSW VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 2.25 uA more in fast mode

* sense the input, drawn as a cross-coupled quad with a dummy finger at each row end
* The level above joins INN to OUT at the DAC, so the follower holds VREF at its load and a
* loop bench can break the loop outside the drawn cell.
XM1A STG1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion keeps the tail 70 mV clear at 0.49 V in
XM1B STG1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ second half of XM1, diagonal to the first
XM2A DIO INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XM1
XM2B DIO INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ second half of XM2

* load the input pair
XM3 DIO DIO VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=0.87 pd=12.58 ps=6.29 $ short, so the mirror pole stays far above the crossover; shares its source strip with XM4
XM4 STG1 DIO VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=0.87 pd=12.58 ps=6.29 $ matches XM3

* drive the output
XM5 OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 $ six times XM4 for zero systematic offset at 9 uA
XMSA OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 2.25 uA, always on
XMSB OUT BSW VSS VSS sky130_fd_pr__nfet_01v8 W=27 L=1 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32 $ 6.75 uA more in fast mode

* compensate
* RZA is about four times 1/gm of XM5, not the usual 1/gm. The zero then lands near the output pole
* and wins back the phase that the dac's positive path through C_in takes. Low power adds RZB.
XCC STG1 ZA sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.46 pF, about 13 MHz with the input pair
XRZA1 ZA ZA1 VSS sky130_fd_pr__res_high_po W=0.69 L=11 $ RZA, about 26 kohm in five segments
XRZA2 ZA1 ZA2 VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZA3 ZA2 ZA3 VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZA4 ZA3 ZA4 VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZA5 ZA4 ZB VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZB1 ZB ZB1 VSS sky130_fd_pr__res_high_po W=0.69 L=11 $ RZB, about 52 kohm more at quarter bias, in ten segments
XRZB2 ZB1 ZB2 VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZB3 ZB2 ZB3 VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZB4 ZB3 ZB4 VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZB5 ZB4 ZB5 VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZB6 ZB5 ZB6 VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZB7 ZB6 ZB7 VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZB8 ZB7 ZB8 VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZB9 ZB8 ZB9 VSS sky130_fd_pr__res_high_po W=0.69 L=11
XRZB10 ZB9 OUT VSS sky130_fd_pr__res_high_po W=0.69 L=11
XSWZ ZB LPB OUT VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 to 1 kohm, small against RZA

.ends ragtempsense_buffer
