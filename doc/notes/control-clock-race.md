# Control: flip-flops raced on a slow clock edge

The power bench runs the synthesised control as kit-cell transistors. Its first run never raised
DONE for the second conversion. A gate-level run of the same netlist in Icarus was correct, and so
was the RTL.

The cause was the clock. The netlist from Yosys has no clock tree, and the bench fed CLK to all 35
flip-flops straight from the host source, a 2 ns edge through 100 ohm. At the rising edge that ends
cycle 12, the cycle_0 flip-flop switched first, and its new value reached the D input of cycle_2
through three gates while the clock was still rising there. The counter went from 12 to 0 instead
of 13, which skipped the cycle that loads CODE and raises DONE. A waveform of `n125` (the D input of
cycle_2) showed it falling before the clock had crossed half the supply. The first conversion only
passed because the timestep fell differently at that edge.

The macro now buffers CLK through one sky130_fd_sc_hd__clkbuf_8 before the control, as the clock
tree of the placed control will. Every flip-flop then sees the same edge. The section below found a
time-step error of ngspice in the same flip-flops, so that error may have played a part in this
first loss too. No run with the tight error control and without the clock buffer was made.

## Truncation error in the flip-flops

With the clock buffer in place the power bench still lost count, first at the edge from cycle 3 to
cycle 4, where the first decision is taken and the DAC bits and LATCH switch together. Scratch runs
of the bench to 9.2 us (fast mode, tt) narrowed it down:

| Run | Count at the cycle 3 to 4 edge |
|---|---|
| macro as built | lost |
| supply straight from the source, no series resistance | lost |
| control on its own ideal supply | lost |
| control outputs disconnected from the analog section | correct |
| only SAMPLE, TOPRST, AZ1 and AZ2 connected | correct |
| only the bits, or only LATCH and LP, connected | lost |
| bits connected, `.option reltol=1e-4 chgtol=1e-16` | correct |
| bits connected, `.option trtol=1` | correct |

Tighter error control mended the count in both forms and no circuit change was needed, so the loss
was ngspice taking too long a step across the flip-flops while the DAC drivers switched, not a fault
of the control. The power bench sets `trtol=1`. The 9.2 us scratch run took about 30 % more time
steps, and a whole power run now takes about 15 CPU-minutes against about 5 before.
