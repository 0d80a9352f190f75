# Control through the OpenROAD flow

`make flow` takes the control through the stock OpenROAD flow on sky130hd with the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners and the 5 % derate of
`flow/ragtempsense_control.sdc`. At commit a75c305 it gave the figures below, which the flow
bench printed in `signoff sim signoff/ragtempsense.toml flow --corner tt`. The run took about
80 CPU-seconds.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 47.90 ns | 49.22 ns |
| Worst hold slack | 0.70 ns | 0.17 ns |
| Clock-gating setup slack, LATCH and DONE gates | 499.08 ns | 499.66 ns |
| Clock-gating hold slack, LATCH and DONE gates | 500.54 ns | 500.07 ns |

Detailed routing left no DRC violation and no antenna violation. The block holds 190 cells
(without tap and fill cells) with 1901 um² of cell area on a die of 4273 um². The setup slack is
set by the 50 ns output budget, not by the logic, and the worst hold path is the synchroniser's
second flip-flop into `busy` at the fast corner. Clock tree synthesis skips the nets behind the
clock inverters and the two gates (warning CTS-0041), because each has one sink.

## Clock gating of LATCH and DONE

LATCH and DONE leave two instances of the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1
(`latch_gate` and `done_gate`). Each takes its window flip-flop on GATE and the inverted clock on
CLK, so its latch follows the window while CLK is high and holds it through the low phase, where
GCLK passes the clock. The window changes only while the latch is open and GCLK is low. The cell
opens its latch only after its own AND has seen CLK fall, so no pulse can reach LATCH at the
rising edge of clk.

The Liberty view marks the cell as a clock gate, and OpenSTA times GATE against CLK as a
clock-gating check. The setup check requires the window to arrive before CLK rises at the falling
edge of clk, where the latch closes. The hold check requires it to stay until after that edge,
and the window changes only at the next rising edge of clk. Both slacks are therefore close to
half the 1 µs period. The worst setup and hold slack of the flow bench include these checks with
every other path.

`flow/final_report.tcl` writes every clock-gating path at both corners, for setup and for hold,
to `ragtempsense_control_gating.rpt` beside the final report, where each appears as a "clock
gating-check end-point". The flow bench (`ragtempsense/flowreport.py`) fails when the block holds
other than the two gates, when either gate lacks its setup or hold path at either corner, or when
the final report lacks the gating slack. It prints the worst gating slack as
`flow.gating_setup_slack_ns` and `flow.gating_hold_slack_ns`.

The RTL instantiates the kit cell by name. Synthesis and the flow read it from the Liberty view,
and the simulations read `rtl/sim/sky130_fd_sc_hd__dlclkp_1.sv`, which does what the kit's own
model does: a latch transparent while CLK is low, ANDed with CLK. The testbench runs against the
routed netlist with the kit's model as well (see `control-gate-level.md`).

## Gating that was not timed

Up to commit 54579e6, LATCH and DONE were each made by a nor2b gate that combined the window
flip-flop with the clock. OpenSTA infers no clock-gating check at such a gate, and a scratch run
with `sta::set_gated_clk_checks_enabled 1` found none either. The only safeguard was the clock
tree. In the routed block of commit fcaca27, read by hand with `report_checks`, the clock reached
the gate 0.79 ns (slow) and 0.27 ns (fast) before the window could change. A window that moved
first would have put a short pulse on LATCH at the start of the high phase and fired the
StrongARM while AZ2 released the second preamp stage. The clock gates above replace that margin.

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
that does not name every port exactly once. Since commit e56f7b4 that order includes DEM, PHASE
and SWAP:

    clk start mode dem cmp code[0..9] done phase sample toprst az1 az2 latch lp swap bits[0..9]

## Power with the routed control

The power bench now simulates the routed control with its own clock tree and its SPEF wire
capacitance lumped to VSS, and the hand-placed clkbuf_8 on CLK is gone. With
`signoff sim signoff/ragtempsense.toml power --corner tt --at lpmode=0 -j 1`, the fast mode draws
81.6 uW at commit e41046f against 80.5 uW with the Yosys netlist and the clkbuf_8 at commit
11f92eb. Both runs read code 520 and raised DONE. The run took 12.1 CPU-minutes against 5.8
before. The routed control has 185 cells against 143, and no run separated the share of the wire
loads in that time. Low-power mode was not run with the routed control. The power bench has not
been run with the clock gates and the DEM ports of commit e56f7b4.
