* ragtempsense PTAT core

.subckt ragtempsense_core VDD VSS VEB1 VEB2 IBUF IBCMP SWAP

* Sizes and junction areas follow layout/ragtempsense_core.py. Its dummy fingers have every
* terminal on their own rail, so LVS drops them and they are not listed here, while the
* sixteen dummy pnps are.

* loop mirror and bias outputs
* Each unit is two fingers of 10 um, drawn common-centroid with a dummy at each row end.
XP1 pmid1 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 1 uA unit, long for output resistance
XP2 pmid2 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ diode side of the loop, same unit
XP5 pmidbuf pgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ IBUF, one unit
XP6 pmidcmp pgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ IBCMP, one unit
XP7 vbn pgate VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1/8 unit, 125 nA into the vbn diode

* sensor mirror
* 19 equal fingers in a 5 by 4 array, inside a ring of dummy fingers. Sources A and B share one
* centroid, and the three reference fingers sit about 3.6 um off it.
* The sensor pair has its own gate line and reference to keep its 33 pF out of the PTAT loop.
XP8 pmidref sgate VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=20 nf=3 ad=17.4 as=17.4 pd=121.74 ps=121.74 $ reference, three fingers at 0.75 uA
XP3A srca sgate VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=20 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ source A, area for 0.25 % pair mismatch
XP3B srca sgate VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=20 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ second half of source A
XP4A srcb sgate VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=20 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ source B, same unit
XP4B srcb sgate VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=20 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ second half of source B

* mirror swap, SWAP = 0 sends A to Q1 and B to Q2
* The switches sit above the cascodes, which shield the pnp nodes from their on-resistance.
XSWA1 pmidq1 SWAP srca VDD sky130_fd_pr__pfet_01v8 W=10 L=0.2 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ W/L of 50, about 2 mV at 2 uA at ss_cold
XSWB2 pmidq2 SWAP srcb VDD sky130_fd_pr__pfet_01v8 W=10 L=0.2 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ as XSWA1
XSWA2 pmidq2 swapb srca VDD sky130_fd_pr__pfet_01v8 W=10 L=0.2 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ as XSWA1
XSWB1 pmidq1 swapb srcb VDD sky130_fd_pr__pfet_01v8 W=10 L=0.2 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ as XSWA1
XINVP swapb SWAP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement of SWAP
XINVN swapb SWAP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drawn in the NMOS group

* PMOS cascodes
XPC1 ngate vbp pmid1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold leaves room below
XPC2 pgate vbp pmid2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-voltage cascode of the diode
XPC5 IBUF vbp pmidbuf VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output up to 0.85 V at ss_cold
XPC6 IBCMP vbp pmidcmp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XPC5
XPC8 sgate vbp pmidref VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-voltage cascode of the reference
XPC3 VEB1 vbp pmidq1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the unit for 2 uA
XPC4 VEB2 vbp pmidq2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XPC3

* NMOS cascodes
XNC1 ngate vbn nmid1 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ wide for a small drop
XNC2 pgate vbn nmid2 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ same as XNC1 so both drains match
XNC3 sgate vbn nmidref VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ same as XNC1

* weak-inversion pair, K = 8
* Drawn 3 by 3, XN1 in the centre of the eight XN2 units, a dummy finger at each row end.
XN1 nmid1 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide enough for weak inversion at 1 uA
XN2A nmid2 ngate ptat VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one of eight units
XN2B nmid2 ngate ptat VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one of eight units
XN2C nmid2 ngate ptat VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one of eight units
XN2D nmid2 ngate ptat VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one of eight units
XN2E nmid2 ngate ptat VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one of eight units
XN2F nmid2 ngate ptat VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one of eight units
XN2G nmid2 ngate ptat VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one of eight units
XN2H nmid2 ngate ptat VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one of eight units

* sensor reference sink
XN3 nmidref ngate VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=2 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ three fingers of XN1, 0.75 uA

* degeneration, 73 kohm
* Drawn side by side with a dummy strip at each end.
XR1 ptat deg1 VSS sky130_fd_pr__res_high_po w=0.69 l=35.5 $ four equal segments set 1 uA at tt
XR2 deg1 deg2 VSS sky130_fd_pr__res_high_po w=0.69 l=35.5
XR3 deg2 deg3 VSS sky130_fd_pr__res_high_po w=0.69 l=35.5
XR4 deg3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=35.5

* cascode bias
XNB vbn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, about 0.2 V above the cascode gate drive
XNS vbp vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the vbn current into the vbp diode
XPB vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaves about 0.3 V across the mirror devices

* start-up
* XSU draws from vbp rather than VDD. Once the core runs, vbp - vbn stays below its threshold and the branch carries no current.
XSU kick vbn vbp VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate, so the ramp barely couples into vbn
XSD kick ngate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns XSU once ngate rises
* The sensor gate carries about 33 pF, which its own 0.75 uA would take tens of microseconds to slew. XSJ kicks it together with the loop.
XSI pgate kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong kick on the loop gate
XSJ sgate kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong kick on the sensor gate
* kick is otherwise fed through XPB and XSU by nanoamperes, so any capacitance on it would set the kick.
* XCK, about 200 fF, makes kick follow the supply ramp and outweighs the 30 fF of routing around it.
XCK kick VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ top plate on kick, bottom plate on VDD

* pnp array, Q1 centre, Q2 ring
XQ1 VSS VSS VEB1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSS VSS VEB2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS VEB2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS VEB2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS VEB2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS VEB2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS VEB2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS VEB2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS VEB2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* pnp dummies around the 3x3
XQD01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD02 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD03 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD04 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD05 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD06 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD07 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD08 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD09 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends ragtempsense_core
