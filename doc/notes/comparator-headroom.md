# Comparator headroom at 1.62 V and 100 C

The preamp first had plain resistor loads that carried the whole pair current. Because the tail current is PTAT and the loads are res_high_po, the drop across a load at a given gain grows with absolute temperature. It was about 1.0 V at tt and 1.27 V at fast process and 100 C. At the crossing of fast process, 100 C and 1.62 V, that left the stage 1 outputs at 0.35 V and the input pair in triode. An AC run of the cell at that crossing, outside signoff, gave a stage 1 gain of 1.6, and the noise bench at ff_hot with `--at vdd=1.62` gave a stage 1 gain of 1.8 and 233 uV of input noise.

Each output now has PMOS current sources (pfet_01v8, W=2, L=4 units) that carry half of the pair current. The load resistors keep their values, so the gain is unchanged, but they drop only about 0.5 V. The sources are fed from quarter-size tail units that switch with LP, so they also fall to a quarter in low-power mode.

After the change, the noise bench gives these figures at the crossings. The last two rows have the passives at the opposite corner to the transistors. These were plain ngspice runs of the bench with the kit's corner files, outside signoff.

| Crossing | Mode | Stage 1 gain | Stage 2 gain | Input noise (uV rms) |
|---|---|---|---|---|
| ff, 100 C, 1.62 V | fast | 19.7 | 17.2 | 31.7 |
| ff, 100 C, 1.62 V | low-power | 20.7 | 18.1 | 28.4 |
| ss, 0 C, 1.62 V, res and cap low | fast | 17.8 | 15.7 | 26.7 |
| ff, 100 C, 1.98 V, res and cap high | fast | 20.6 | 18.6 | 27.1 |

The comparator_offset bench, without mismatch, gave offsets within its 4 uV resolution at the same crossings in both modes.
