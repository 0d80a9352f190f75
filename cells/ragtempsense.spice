* ragtempsense macro, analog section and gate-level control

.subckt ragtempsense VDD VSS CLK START MODE DEM CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE PHASE

* analog section
Xanalog VDD VSS sample toprst az1 az2 latch lp swap b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 dec ragtempsense_analog

* conversion control, routed
* CLK goes straight in, because the routed control buffers it through its own clock tree.
Xcontrol VDD VSS CLK START MODE DEM dec CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ DONE PHASE sample toprst az1 az2 latch lp swap b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 ragtempsense_control_gates

.ends ragtempsense
