* low-voltage cascode mirror with a switched gate line and a start-up device
.subckt lvmirror VDD VSS OUT SHARED EN
XP2 pmid2 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
XPC2 pgate vbp pmid2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1
XP1 pmid1 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
XPC1 OUT vbp pmid1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1
XPB vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12 nf=1
XSW switched EN pgate VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XP3 OUT switched VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
XSO SHARED EN pgate VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XSU kick vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1
XN1 pgate VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
.ends lvmirror

.subckt reader VDD VSS IN
XR1 VSS IN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
.ends reader

.subckt block VDD VSS OUT EN
Xm VDD VSS OUT shared EN lvmirror
Xr VDD VSS shared reader
.ends block
