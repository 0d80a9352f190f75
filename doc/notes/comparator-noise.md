# Comparator preamp noise

The first cut of the preamp missed the noise row. It had an nfet_01v8 input pair (W=20, L=0.5) at 4 uA a side and resistor loads for a gain of about 14 a stage. A plain ngspice .noise run of that cut at tt, outside signoff, gave 57 uV rms at the input, against the 40 uV limit and the 34 uV target.

The per-device breakdown of that run showed two causes. The kit gives nfet_01v8 a flicker corner near 1 MHz at that area, and it gives the weak-inversion pair a thermal noise of about 1.5 to 2 times 4kT/gm, so the white floor alone was above the target at any useful bandwidth. In a device sweep at 5 uA, nfet_01v8_lvt had about half the flicker noise of nfet_01v8 at 100 kHz for the same area.

The fix has three parts:

- The stage 1 pair is nfet_01v8_lvt, W=60, L=1.5. The kit's larger lvt threshold mismatch does not matter here, because output offset storage removes it.
- The stage 1 tail is 16 uA in fast mode instead of 11 uA, and the stage 2 tail is 4 uA, so the comparator still draws about 22.5 uA against its 23 uA budget.
- A differential MIM capacitor on the stage 1 output sets the band of the two stages to about 1.5 MHz, measured from an ideal source at tt.

A half-size INN dummy (2.85 pF) was tried first. It converted tail and bias noise into differential noise through the unequal input capacitances, and the two input devices then showed different contributions. The dummy is now the full DAC capacitance (5.6 pF), which also makes INN take the same injection and leakage as TOP.

The noise bench now gives these figures (`signoff sim signoff/ragtempsense.toml noise --corner tt,ss_cold,ff_hot`):

| Corner | Stage 1 gain | Stage 2 gain | Bandwidth (MHz) | Input noise (uV rms) |
|---|---|---|---|---|
| tt | 19.0 | 17.0 | 1.92 | 25.8 |
| ss_cold | 18.3 | 16.6 | 1.57 | 23.3 |
| ff_hot | 20.0 | 17.6 | 2.36 | 31.2 |

With `--at lpmode=1` the same bench gives 23.2, 21.0 and 28.0 uV at tt, ss_cold and ff_hot. The noise is set by kT over the load capacitance and the gain, so it hardly changes with the quarter bias.

The bandwidth in the table is taken against the differential input TOP minus INN. INN moves by about 5 % of TOP through the input pair, so this figure is higher than the bandwidth seen from an ideal source.
