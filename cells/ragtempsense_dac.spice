* ragtempsense split-capacitor DAC

* unit capacitor groups
* Every unit is its own instance, so each draws its own mismatch and all carry the same edge.
.subckt ragtempsense_dac_units2 top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ 25 fF unit, sigma 0.13 %
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
.ends ragtempsense_dac_units2

.subckt ragtempsense_dac_units4 top bottom
X1 top bottom ragtempsense_dac_units2
X2 top bottom ragtempsense_dac_units2
.ends ragtempsense_dac_units4

.subckt ragtempsense_dac_units8 top bottom
X1 top bottom ragtempsense_dac_units4
X2 top bottom ragtempsense_dac_units4
.ends ragtempsense_dac_units8

.subckt ragtempsense_dac_units16 top bottom
X1 top bottom ragtempsense_dac_units8
X2 top bottom ragtempsense_dac_units8
.ends ragtempsense_dac_units16

* bottom-plate switch with break-before-make driver
* Each side's driver rises through a long PMOS and falls through a short NMOS, so the open switch
* always opens before the other one closes.
* The source and drain strips beside a short gate are drawn 0.64 um wide, so that the gate contact
* rises between them into the routing channel, and the long PMOS have 0.36 um contact regions.
* ad, as, pd and ps follow the drawing.
.subckt ragtempsense_dac_switch VDD VSS VREF BIT PLATE wref=1 wgnd=0.84
XNg gndon BIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XPg gndon BIT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.151 as=0.151 pd=1.56 ps=1.56  $ slow rise
XNi bitb BIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XPi bitb BIT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XNr refon bitb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XPr refon bitb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.151 as=0.151 pd=1.56 ps=1.56  $ slow rise
XSr PLATE refon VREF VSS sky130_fd_pr__nfet_01v8_lvt W={wref} L=0.15 nf=1 ad={0.64*wref} as={0.64*wref} pd={2*wref+1.28} ps={2*wref+1.28}  $ lvt: VREF up to 0.78 V at 1.62 V
XSg PLATE gndon VSS VSS sky130_fd_pr__nfet_01v8 W={wgnd} L=0.15 nf=1 ad={0.64*wgnd} as={0.64*wgnd} pd={2*wgnd+1.28} ps={2*wgnd+1.28}
.ends ragtempsense_dac_switch

.subckt ragtempsense_dac VDD VSS VEB1 VEB2 VREF VCM TOP SAMPLE TOPRST B9 B8 B7 B6 B5 B4 B3 B2 B1 B0

* sample phases, break before make
* A NOR pair with two inverters of delay in each loop keeps VEB1 and VEB2 apart.
XNs sampleb SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XPs sampleb SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XNa1 phase1 sampleb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XNa2 phase1 phase2d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XPa1 phase1x sampleb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XPa2 phase1 phase2d phase1x VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XNb1 phase2 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XNb2 phase2 phase1d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XPb1 phase2x SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XPb2 phase2 phase1d phase2x VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XNd1 phase1i phase1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XPd1 phase1i phase1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XNd2 phase1d phase1i VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XPd2 phase1d phase1i VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XNd3 phase2i phase2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XPd3 phase2i phase2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XNd4 phase2d phase2i VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XPd4 phase2d phase2i VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96

* input capacitor switches
XSveb1a bpin phase1d VEB1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28  $ 4.8 pF in 30 ns, two of W=1
XSveb1b bpin phase1d VEB1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XSveb2a bpin phase2d VEB2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XSveb2b bpin phase2d VEB2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* TOP and LSB-node reset to VCM
* The comparator's INN dummy copies the TOP gate at the same switch-to-capacitance ratio, so
* both sides take the same injection per farad when TOPRST falls.
XNt toprstb TOPRST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XPt toprstb TOPRST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.538 as=0.538 pd=2.96 ps=2.96
XStopn TOP TOPRST VCM VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28  $ gate pair: VCM 0.65 to 1.0 V
XStopp TOP toprstb VCM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XSlsbn lsb TOPRST VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12
XSlsbp lsb toprstb VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.269 as=0.269 pd=2.12 ps=2.12

* input capacitor, 192 units
Xin0 TOP bpin ragtempsense_dac_units16
Xin1 TOP bpin ragtempsense_dac_units16
Xin2 TOP bpin ragtempsense_dac_units16
Xin3 TOP bpin ragtempsense_dac_units16
Xin4 TOP bpin ragtempsense_dac_units16
Xin5 TOP bpin ragtempsense_dac_units16
Xin6 TOP bpin ragtempsense_dac_units16
Xin7 TOP bpin ragtempsense_dac_units16
Xin8 TOP bpin ragtempsense_dac_units16
Xin9 TOP bpin ragtempsense_dac_units16
Xin10 TOP bpin ragtempsense_dac_units16
Xin11 TOP bpin ragtempsense_dac_units16

* MSB array on TOP
Xcap9 TOP plate9 ragtempsense_dac_units16
Xcap8 TOP plate8 ragtempsense_dac_units8
Xcap7 TOP plate7 ragtempsense_dac_units4
Xcap6 TOP plate6 ragtempsense_dac_units2
Xcap5 TOP plate5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xsw9 VDD VSS VREF B9 plate9 ragtempsense_dac_switch wref=1 wgnd=0.84  $ 0.4 pF in a few ns
Xsw8 VDD VSS VREF B8 plate8 ragtempsense_dac_switch wref=1 wgnd=0.84
Xsw7 VDD VSS VREF B7 plate7 ragtempsense_dac_switch wref=0.42 wgnd=0.42
Xsw6 VDD VSS VREF B6 plate6 ragtempsense_dac_switch wref=0.42 wgnd=0.42
Xsw5 VDD VSS VREF B5 plate5 ragtempsense_dac_switch wref=0.42 wgnd=0.42

* bridge
* One unit against the 31 LSB units weighs each of them at 1/32, less lsb's own wiring to fixed nodes
* (about 11 fF as drawn, 1.4 %), so no termination unit is placed.
Xbridge TOP lsb sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* LSB array on the bridge node
Xcap4 lsb plate4 ragtempsense_dac_units16
Xcap3 lsb plate3 ragtempsense_dac_units8
Xcap2 lsb plate2 ragtempsense_dac_units4
Xcap1 lsb plate1 ragtempsense_dac_units2
Xcap0 lsb plate0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xsw4 VDD VSS VREF B4 plate4 ragtempsense_dac_switch wref=1 wgnd=0.84
Xsw3 VDD VSS VREF B3 plate3 ragtempsense_dac_switch wref=1 wgnd=0.84
Xsw2 VDD VSS VREF B2 plate2 ragtempsense_dac_switch wref=0.42 wgnd=0.42
Xsw1 VDD VSS VREF B1 plate1 ragtempsense_dac_switch wref=0.42 wgnd=0.42
Xsw0 VDD VSS VREF B0 plate0 ragtempsense_dac_switch wref=0.42 wgnd=0.42

.ends ragtempsense_dac
