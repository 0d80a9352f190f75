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
tree of the placed control will. Every flip-flop then sees the same edge.

## Supply without decoupling

With the clock buffer in place the power bench still lost count, now at falling clock edges. The
bench fed VDD through 1 ohm with no capacitance on the supply node. The same deck with 1 milliohm
counted correctly through the first decision (a scratch run), so the supply's source impedance with
no decoupling upset the flip-flops that were holding. The size of the droop was not measured. The benches
that hold the whole macro now feed VDD through 0.5 ohm with 1 nF of decoupling on the die's
supply, which is what the macro will see in a product.
