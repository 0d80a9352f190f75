# Buffer phase margin and the path through C_in

The first cut of the buffer missed its phase margin once the dac's positive path was in the loop. It had a 10 kohm zero resistor (about 1.5/gm of the output device), a 0.72 pF Miller capacitor, 1 um long PMOS loads and output device, and a 20 um input pair. The buffer_loop deck at tt in fast mode read 56.7 degrees at 6.1 MHz. With the dac's VEB2 moved onto an ideal source, the same run read 67.9 degrees at 7.0 MHz, so the path from VREF through the on bits and C_in back to V_EB2 took 11 degrees. The loss is spread from about 2 to 20 MHz, right across the crossover, because the V_EB2 node (13 kohm against roughly 1 pF) turns capacitive there. Those runs used a capacitor model of the dac and a stand-in core made of ideal PTAT sources on a 1 + 8 pnp ring.

The fix was a larger zero resistor. RZA is now 26 kohm, about four times 1/gm of XM5 (157 uS at tt), which puts the left-half-plane zero near the output pole. The PMOS loads and the output device went to L = 0.5 um to move the mirror pole up. The Miller capacitor then came down to 0.46 pF, so that the crossover stays above 6 MHz at ss_cold with mismatch while the margin stays above 60 degrees at ff_hot. With the ideal source on the dac's VEB2, the final design reads 73.8 degrees at 13.0 MHz at tt, so the path still costs about 10 degrees and cuts the crossover from 13.0 to 9.3 MHz.

In low-power mode a fixed zero resistor is only about one 1/gm of the quarter-biased output device. With RZA alone (24 kohm and a 0.72 pF capacitor at the time, stand-in core and dac) the loop read 62 degrees at tt and ff_hot. RZB adds 52 kohm in low-power mode and is shorted by XSWZ in fast mode.

The figures below are from `signoff sim signoff/ragtempsense.toml buffer_loop --corner CORNER` with the real core and dac. The settling error is read 400 ns after the B9 edge in fast mode and 4 us after it in low-power mode.

| Corner | Mode | I_P (uA) | Phase margin (deg) | Crossover (MHz) | DC loop gain (dB) | Settling error (%) |
|---|---|---|---|---|---|---|
| tt | fast | 0.997 | 64.3 | 9.30 | 72.6 | below 0.00001 |
| tt | low power | 0.997 | 66.0 | 2.98 | 73.1 | 0.0003 |
| ss_cold | fast | 0.823 | 69.1 | 7.34 | 72.1 | 0.00006 |
| ss_cold | low power | 0.823 | 68.4 | 2.33 | 72.6 | 0.0002 |
| ff_hot | fast | 1.366 | 63.4 | 11.5 | 71.9 | below 0.00001 |
| ff_hot | low power | 1.366 | 66.6 | 3.75 | 72.5 | below 0.00001 |

In fast mode the MSB step stays within 0.02 % of its final value from 122 ns (tt), 170 ns (ss_cold) and 102 ns (ff_hot) after the edge on. These times come from the same deck run in plain ngspice with a waveform dump.

Mismatch was run in plain ngspice with the kit's mismatch switch on and seeds 1 to 10, not through signoff's `--samples`. Over those ten seeds the fast-mode margin stayed within 62.4 to 65.5 degrees at tt, 66.9 to 70.4 at ss_cold and 61.8 to 64.4 at ff_hot, and the low-power margin within 64.3 to 68.2 at ff_hot. The crossover stayed within 6.67 to 7.82 MHz at ss_cold. Low-power mode at tt and ss_cold was not run with mismatch.
