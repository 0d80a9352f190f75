* cascoded mirror with a switch, for the flattener
.subckt mirror VDD VSS IN OUT EN
XM1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode
XM2 mid IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
+ nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 OUT cas mid VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1
XM4 cas cas VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1
XS1 OUT EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
R1 VDD IN 100k
.ends mirror

.subckt pair VDD VSS A B EN
Xa VDD VSS A B EN mirror
Xb VDD VSS B A EN mirror
.ends pair
