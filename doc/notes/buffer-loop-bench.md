# The buffer_loop bench

The bench holds the core, the inner amplifier of the buffer, the dac and the comparator. The core's V_EB2 node drives both the amplifier's non-inverting input and the dac's VEB2 input, so the positive path through C_in stays in the loop. The comparator is connected as in `ragtempsense_analog`: its INP on TOP, its IB on the core's IBCMP output, and its own VCM generator on the dac's VCM. TOP, VCM and IBCMP carry the estimated wire loads of that level. AZ1, AZ2, LATCH, TOPRST and LP reach it through sky130_fd_sc_hd__buf_2 cells, and DEC drives the input of one more. The loop is broken at the amplifier output with Tian's double injection (a series voltage source and a shunt current source, both zero at DC), and the loop gain is combined from the two ac runs. The formula was checked against a two-pole test loop with a known gain, where it matched to every printed digit.

## Things that did not work at first

Signoff copies in only the files of listed cells that a deck instantiates. The inner amplifier (ragtempsense_buffer_amp) is not a listed cell, so the first run stopped with an unknown subcircuit. The deck now reads cells/ragtempsense_buffer.spice itself. Signoff still drops the wrapper from that file and keeps the amplifier.

ngspice keeps its vectors per plot, so figures computed after the ac runs were missing after the transient. The deck carries them across in control variables.

## Settling figure

The transient resets TOP, releases it, and then raises B9 alone, with all other bits low. AZ1 is released 150 ns after TOPRST (1.5 us in low-power mode) and AZ2 on the B9 edge, in the order of a conversion. LATCH stays low, because in a conversion it rises half a cycle after B9, later than the settling read. For the loop gain, TOPRST, AZ1, AZ2 and LATCH are all low. Each logic source has a dc value for the loop-gain operating point (top code, TOP released) and a pwl for the transient, and ngspice takes the dc value for `op` and the time-zero value for `tran`. The error is read 400 ns after the B9 edge in fast mode and 4 us after it in low-power mode, against the value at 2 us or 20 us after it. The transient runs with a 1 ns step (10 ns in low-power mode), and the deck sets no option. The decks that `signoff sim signoff/ragtempsense.toml buffer_loop --corner tt,ss_cold,ff_hot` wrote on 2026-12-23 were run again in plain ngspice in fast mode at tt and ff_hot, once with reltol 1e-5 and once with a 0.5 ns step. Neither moved the 400 ns error by more than 0.00007 %, and a run takes about 7 s of CPU.

## Bias check

iptat_ua is the current in the core's degeneration resistor, read through the replica chain of benches/iptat.inc at the run's corner and temperature. It agrees with the drain current of the buffer's own XMREF, which carries the core's IBUF output, to four digits at tt (0.9974 uA). When the core rests outside 0.5 to 2 uA, the deck prints -1 for the phase margin and the crossover and 100 % for the settling error.

Since the buffer was drawn, the listed cell `ragtempsense_buffer` is the amplifier itself, with INN
as a port, and the analog level closes the follower. The deck instantiates the listed cell, opens
the loop between OUT and INN, and no longer reads the schematic file.
