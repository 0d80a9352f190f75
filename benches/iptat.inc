* PTAT current readout
*
* The core's degeneration resistor runs from its net ptat to VSS as four res_high_po segments
* (w=0.69, l=35.5). The replica below repeats that chain with 0.1 V across it, so its own
* resistance is v(iptat_replica) / |i(viptat_replica)| at the run's corner and temperature.
* To print I_P, include this file and add this line to .control after op or tran, with
* xcore replaced by the core's instance path (xanalog.xcore, for example):
*   let iptat_ua = 1e6 * v(xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)
* Then echo it as "iptat_ua = ..." and let the bench's figures fail outside 0.5 to 2 uA.
* Keep these segments equal to the core's, and save v(iptat_replica) and i(viptat_replica)
* if the bench restricts its saved vectors.

* replica chain
Viptat_replica iptat_replica 0 0.1
XIPTAT1 iptat_replica iptat_deg1 0 sky130_fd_pr__res_high_po w=0.69 l=35.5
XIPTAT2 iptat_deg1 iptat_deg2 0 sky130_fd_pr__res_high_po w=0.69 l=35.5
XIPTAT3 iptat_deg2 iptat_deg3 0 sky130_fd_pr__res_high_po w=0.69 l=35.5
XIPTAT4 iptat_deg3 0 0 sky130_fd_pr__res_high_po w=0.69 l=35.5
