* PMOS mirror with a dummy finger on its gate line
.subckt sensor VDD VSS OUT1 OUT2
XPR sgate sgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
XP1 OUT1 sgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
XP2 OUT2 sgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
XPD VDD sgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1  $ dummy finger
R1 sgate VSS 500k
.ends sensor
