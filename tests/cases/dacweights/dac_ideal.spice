* split DAC with ideal unit capacitors, for the weight reader's tests

* unit groups
.subckt units2 top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
.ends units2

.subckt units4 top bottom
X1 top bottom units2
X2 top bottom units2
.ends units4

.subckt units8 top bottom
X1 top bottom units4
X2 top bottom units4
.ends units8

.subckt units16 top bottom
X1 top bottom units8
X2 top bottom units8
.ends units16

.subckt ragtempsense_dac VDD VSS VEB1 VEB2 VREF VCM TOP SAMPLE TOPRST B9 B8 B7 B6 B5 B4 B3 B2 B1 B0

* input capacitor, 192 units
Xin0 TOP bpin units16
Xin1 TOP bpin units16
Xin2 TOP bpin units16
Xin3 TOP bpin units16
Xin4 TOP bpin units16
Xin5 TOP bpin units16
Xin6 TOP bpin units16
Xin7 TOP bpin units16
Xin8 TOP bpin units16
Xin9 TOP bpin units16
Xin10 TOP bpin units16
Xin11 TOP bpin units16

* MSB array
Xcap9 TOP plate9 units16
Xcap8 TOP plate8 units8
Xcap7 TOP plate7 units4
Xcap6 TOP plate6 units2
Xcap5 TOP plate5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* bridge and LSB array
Xbridge TOP lsb sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xcap4 lsb plate4 units16
Xcap3 lsb plate3 units8
Xcap2 lsb plate2 units4
Xcap1 lsb plate1 units2
Xcap0 lsb plate0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* wiring to ground
Cw0 TOP VSS 60f
Cw1 bpin VSS 40e-15

.ends ragtempsense_dac
