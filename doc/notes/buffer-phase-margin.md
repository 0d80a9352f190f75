# Buffer phase margin and the path through C_in

The first cut of the buffer missed its phase margin once the dac's positive path was in the loop. It had a 10 kohm zero resistor (about 1.5/gm of the output device), a 0.72 pF Miller capacitor, 1 um long PMOS loads and output device, and a 20 um input pair. The buffer_loop deck at tt in fast mode read 56.7 degrees at 6.1 MHz. With the dac's VEB2 moved onto an ideal source, the same run read 67.9 degrees at 7.0 MHz, so the path from VREF through the on bits and C_in back to V_EB2 took 11 degrees. The loss is spread from about 2 to 20 MHz, right across the crossover, because the V_EB2 node (13 kohm against roughly 1 pF) turns capacitive there. Those runs used a capacitor model of the dac and a stand-in core made of ideal PTAT sources on a 1 + 8 pnp ring.

The fix was a larger zero resistor. RZA is now 26 kohm, about four times 1/gm of XM5 (157 uS at tt), which puts the left-half-plane zero near the output pole. The PMOS loads and the output device went to L = 0.5 um to move the mirror pole up. The Miller capacitor then came down to 0.46 pF, so that the crossover stays above 6 MHz at ss_cold with mismatch while the margin stays above 60 degrees at ff_hot. With the ideal source on the dac's VEB2, the final design reads 73.8 degrees at 13.0 MHz at tt, so the path still costs about 10 degrees and cuts the crossover from 13.0 to 9.3 MHz.

In low-power mode a fixed zero resistor is only about one 1/gm of the quarter-biased output device. With RZA alone (24 kohm and a 0.72 pF capacitor at the time, stand-in core and dac) the loop read 62 degrees at tt and ff_hot. RZB adds 52 kohm in low-power mode and is shorted by XSWZ in fast mode.

The figures below are from `signoff sim signoff/ragtempsense.toml buffer_loop --corner tt,ss_cold,ff_hot -j 3`, run on 2026-12-23 on the schematic netlists, with the comparator on TOP as described in `buffer-loop-bench.md`. The last column comes from the same command run just before on the earlier bench, which fed the dac's VCM from a 0.8 V source through 20 kohm and put a diode on IBCMP in place of the comparator. The settling error is read 400 ns after the B9 edge in fast mode and 4 us after it in low-power mode.

| Corner | Mode | I_P (uA) | Phase margin (deg) | Crossover (MHz) | DC loop gain (dB) | Settling error (%) | Phase margin, earlier bench (deg) |
|---|---|---|---|---|---|---|---|
| tt | fast | 0.997 | 67.8 | 9.39 | 72.6 | 0.0002 | 64.3 |
| tt | low power | 0.997 | 66.4 | 2.98 | 73.1 | 0.0008 | 66.0 |
| ss_cold | fast | 0.823 | 72.5 | 7.42 | 72.1 | 0.0002 | 69.1 |
| ss_cold | low power | 0.823 | 68.8 | 2.33 | 72.6 | below 0.00001 | 68.4 |
| ff_hot | fast | 1.366 | 67.9 | 11.7 | 71.9 | 0.0007 | 63.4 |
| ff_hot | low power | 1.366 | 67.1 | 3.74 | 72.5 | 0.00004 | 66.6 |

The comparator raises the fast-mode margin by 3.4 to 4.6 degrees, and the low-power margin by 0.4 to 0.6. Its stage 1 input adds capacitance to TOP, so a VREF step reaches TOP, and through C_in the V_EB2 node, with less amplitude, and the positive path costs less. Three variants of the tt fast-mode deck were run in plain ngspice to find the source, each with the new wire loads on TOP, VCM and IBCMP.

| Variant | Phase margin (deg) |
|---|---|
| 0.8 V source through 20 kohm on VCM, diode on IBCMP, no comparator | 64.5 |
| Comparator in place, its INP moved off TOP to a node of its own | 64.5 |
| Comparator on TOP, TOP held at VCM in DC through 10 Gohm | 68.3 |

The VCM generator makes no difference to the loop gain, because TOP's reset switches are off in that run, and the wire loads add 0.3 degrees. The last variant shows that the figure does not depend on where the released TOP rests in the operating point (0.27 to 0.90 V over the corners).

The paragraphs below were measured on the earlier bench.

In fast mode the MSB step stays within 0.02 % of its final value from 122 ns (tt), 170 ns (ss_cold) and 102 ns (ff_hot) after the edge on. These times come from the earlier deck run in plain ngspice with a waveform dump.

Mismatch was run in plain ngspice with the kit's mismatch switch on and seeds 1 to 10, not through signoff's `--samples`. Over those ten seeds the fast-mode margin stayed within 62.4 to 65.5 degrees at tt, 66.9 to 70.4 at ss_cold and 61.8 to 64.4 at ff_hot, and the low-power margin within 64.3 to 68.2 at ff_hot. The crossover stayed within 6.67 to 7.82 MHz at ss_cold. Low-power mode at tt and ss_cold was not run with mismatch.
