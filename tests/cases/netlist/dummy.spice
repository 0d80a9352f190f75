* PMOS mirror with dummy fingers, one on its gate line and two tied to a rail
.subckt sensor VDD VSS OUT1 OUT2
XPR sgate sgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
XP1 OUT1 sgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
XP2 OUT2 sgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
XPD VDD sgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1  $ dummy finger
XPE VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1  $ dummy finger tied to its rail
XND VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1  $ dummy finger tied to its rail
XS1 OUT1 VDD TAP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1  $ switch held on by VDD
R1 sgate VSS 500k
.ends sensor
