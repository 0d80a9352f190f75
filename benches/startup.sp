ragtempsense core start-up on a 10 us supply ramp
.include iptat.inc

* supply ramp
Vramp supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 10

* core
Xcore vdd 0 veb1 veb2 ibuf ibcmp 0 ragtempsense_core

* bias loads, diodes like the buffer and comparator inputs
XLOADBUF ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOADCMP ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC input capacitance, 4.8 pF on each pnp node to a top plate held near VCM
XCIN1 veb1 top sky130_fd_pr__cap_mim_m3_1 w=49 l=49
XCIN2 veb2 top sky130_fd_pr__cap_mim_m3_1 w=49 l=49
Vtop topsource 0 0.8
Rtop topsource top 1k

.control
* solve the operating point at full supply
save v(xcore.ptat) v(veb1) v(veb2) v(iptat_replica) i(viptat_replica)
op
let iptat_ua = 1e6 * v(xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)
let dveb_op = v(veb1) - v(veb2)
let dveb_op_mv = 1e3 * dveb_op
let veb2_op = v(veb2)
echo "iptat_ua = $&iptat_ua"
echo "dveb_op_mv = $&dveb_op_mv"
echo "veb2_op_v = $&veb2_op"
set iptat_op = "$&iptat_ua"
set dveb_op = "$&dveb_op"
set veb2_op = "$&veb2_op"

* ramp the supply from zero
echo "ramping the supply"
tran 20n 50u 0 50n

* find the last time outside the bands around the operating point
* One LSB is VEB2/6144 of dVEB (85 to 115 uV), so 20 uV is about a quarter LSB. 0.5 mV of VEB2
* moves the code by 0.3 LSB at 0 C and 0.8 LSB at 100 C.
let iptat = 1e6 * v(xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)
let dveb = v(veb1) - v(veb2)
let current_out = abs(iptat / $iptat_op - 1) gt 0.01
let dveb_out = abs(dveb - $dveb_op) gt 20e-6
let veb2_out = abs(v(veb2) - $veb2_op) gt 0.5e-3
let outside = current_out or dveb_out or veb2_out
let last = length(time) - 1
let current_us = vecmax(current_out * time) * 1e6
let dveb_us = vecmax(dveb_out * time) * 1e6
let veb2_us = vecmax(veb2_out * time) * 1e6
echo "last outside its band, from the start of the ramp: current $&current_us us, dVEB $&dveb_us us, VEB2 $&veb2_us us"
let settle_us = (vecmax(outside * time) - 10e-6) * 1e6
if settle_us lt 0
  let settle_us = 0
end
let iptat_end = iptat[last]
echo "iptat_ua = $&iptat_end"

* fail on a current outside 0.5 to 2 uA or a run that ends outside the band
if ($iptat_op lt 0.5) or ($iptat_op gt 2) or (iptat_end lt 0.5) or (iptat_end gt 2) or (outside[last] gt 0)
  echo "current outside 0.5 to 2 uA or never settled"
  let settle_us = 1e6
end
echo "settle_us = $&settle_us"
.endc
.end
