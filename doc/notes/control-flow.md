# Control through the OpenROAD flow

`make flow` takes the control through the stock OpenROAD flow on sky130hd with the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners and the 5 % derate of
`flow/ragtempsense_control.sdc`. At commit fcaca27 it gave the figures below, which the flow
bench printed in `signoff sim signoff/ragtempsense.toml flow --corner tt`. The run took about
86 CPU-seconds.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 47.65 ns | 49.12 ns |
| Worst hold slack | 0.91 ns | 0.21 ns |

Detailed routing left no DRC violation and no antenna violation. The block holds 185 cells
(without tap and fill cells) with 1968 um² of cell area on a die of 4359 um² (66 by 66 um). The
setup slack is set by the 50 ns output budget, not by the logic.

## Gating of LATCH and DONE is not timed

LATCH and DONE are made by a nor2b gate each, which combines the window flip-flop with the clock.
OpenSTA infers no clock-gating check at these gates. A scratch run on the synthesised netlist with
`sta::set_gated_clk_checks_enabled 1` found none either. The flow therefore never checks that a window changes only after the gate has seen the rising edge. A window
that moved first would put a short pulse on LATCH at the start of the high phase.

The SDC covers the other side, because every output is counted against the falling edge, so a
window must settle before the low phase opens. The hazard itself is held off by the clock tree.
The gates hang on the first level of buffers, and the window flip-flops sit at the leaves. In the
routed block of commit fcaca27, read by hand with `report_checks`, the clock reached the gate at
0.58 ns (slow) and 0.21 ns (fast) at the latest, and the window flip-flop's output changed at
1.37 ns and 0.48 ns at the earliest. That is 0.79 and 0.27 ns of margin. No check in CI holds this
margin, so you must read it again when the flow settings or the tree change.

## Open outputs in the routed netlist

`make gates` now writes the power bench's control from the routed netlist. Its first run stopped in
`ragtempsense/gatenet.py` with "pin X of clkload0 (sky130_fd_sc_hd__clkbuf_8) is not connected".
The clock tree builder adds dummy loads (clkbuf_8, clkinv_2, clkbuf_1) to balance its leaves, and
the routed Verilog leaves out their unconnected outputs. The writer now gives an output pin that
is left out (X, Y, Q and the like) a node of its own, and it still refuses a missing input.

## Port order of the routed netlist

The flow writes the ports of the routed module in its own order (single-bit ports by name, then
the buses), while `cells/ragtempsense.spice` instantiates the control in the order of the RTL.
`make gates` passes the RTL order to the writer with `--ports`, and the writer refuses an order
that does not name every port exactly once.

## Power with the routed control

The power bench now simulates the routed control with its own clock tree and its SPEF wire
capacitance lumped to VSS, and the hand-placed clkbuf_8 on CLK is gone. With
`signoff sim signoff/ragtempsense.toml power --corner tt --at lpmode=0 -j 1`, the fast mode draws
81.6 uW at commit e41046f against 80.5 uW with the Yosys netlist and the clkbuf_8 at commit
11f92eb. Both runs read code 520 and raised DONE. The run took 12.1 CPU-minutes against 5.8
before. The routed control has 185 cells against 143, and no run separated the share of the wire
loads in that time. Low-power mode was not run with the routed control.
