# Comparator faults behind the conversion error at 100 C

The conversion bench at tt, 100 C, fast mode, read code 835 against an ideal code of 860.0, an error of -25.0 LSB. At ff_hot and 100 C it read -20.2 LSB. Two faults in the comparator caused these errors. A third effect comes from the bench itself and is described at the end.

## VCM settling

VCM came from a diode-connected device above a 250 kohm resistor. That node has an impedance of about 290 kohm and is fed by 1 uA, so with TOP and INN on it (11.3 pF) it had a time constant of about 4 us. TOPRST is high for only 3 us in fast mode. The bench finds its operating point with TOPRST low, so TOP, INN and the storage nodes start at levels set by leakage. These were 0.20 V at 100 C and 0.90 V at 0 C, against a VCM of 0.75 V. START then rises after two cycles.

At 100 C, VCM was still rising by about 28 mV/us when TOP was released in the judged conversion. The ramp drove about 0.13 uA through C_in into the pnp node and held V_EB1 1.85 mV high until TOPRST fell. The bench reads V_EB1 at that edge, so its ideal code of 860.0 was about 20 LSB too high. The comparator auto-zeroes after the release, so it resolves the V_EB1 that follows the release (ideal code 840.2), and against that value the code of 835 was 5 LSB low. The TOP and INN common mode also sat 0.18 V below VCM, which left 62 mV across the stage 1 tail in the first conversion.

VCM is now driven by an NMOS source follower (nfet_01v8, W=20, L=1, 1 uA). Its gate comes from a matched diode stacked on the old replica, so the VCM level is unchanged. The output is about 45 kohm, which gives a time constant of 0.6 us with TOP and INN. The bias current does not limit the pull-up. This adds 1 uA in both modes. The mirror that feeds the stack was widened (W=8, L=4). In the headroom bench at ss_cold over 40 samples, the least margin is 95.4 mV, and it is set by devices outside the VCM generator. With W=2 the least margin was 55.2 mV, at XV2.

## Latch input swing

With VCM settled, ff_hot at 100 C still read -5.8 LSB, and decisions B3 and B2 were wrong. Large residues (B9, B8, B7 and B5) drive stage 2 to full swing, which takes one output about 1 V down. latp, released at VCM, then fell to -0.28 V. The AZ2 switch (nfet_01v8_lvt, gate at 0 V) conducted, and the stored stage 2 offset moved by 135 mV at the stage 2 output. That is about 0.4 mV at TOP, and it stayed for the rest of the conversion. At tt and 100 C the same effect was about 7 mV at the stage 2 output.

Each latch input now has a capacitor to VSS equal to its coupling capacitor, which halves the swing at the latch gates. latp stays above 0.22 V at ff_hot and 100 C, and the stored offset no longer moves. The gain from TOP to the latch falls from about 300 to about 140. The latch pair was therefore enlarged from W=2, L=0.5 to W=4, L=1, which halves its threshold mismatch. With the capacitors alone, the offset sigma at ff_hot in fast mode rose from 21.0 uV (40 samples) to 42.7 uV (18 samples). With the larger pair it is 21.7 uV (40 samples). These figures come from the comparator_offset deck run in ngspice with seeds 1 to 40, outside signoff.

## Results

Each run is `signoff sim signoff/ragtempsense.toml conversion --corner C --at temp=T --at lpmode=M`. The error against settled V_EB1 uses V_EB1 20 ns before TOPRST falls, measured in a copy of the same deck outside signoff.

| Corner | Temperature | Mode | Code | code_error_lsb (bench) | Error against settled V_EB1 (LSB) |
|---|---|---|---|---|---|
| tt | 0 C | fast | 437 | 1.44 | -0.18 |
| tt | 50 C | fast | 603 | 1.93 | 0.07 |
| tt | 100 C | fast | 840 | 1.29 | -0.07 |
| ss_cold | 0 C | fast | 437 | 1.11 | 0.34 |
| ff_hot | 100 C | fast | 842 | 1.59 | 0.09 |
| tt | 100 C | low-power | 840 | 2.97 | -0.14 |

The noise bench gives 22.95 uV at tt. The power bench gives 80.5 uW in fast mode and 35.4 uW in low-power mode at tt. The comparator_offset bench, with 4 samples at ff_hot, gives a 3-sigma of -0.102 mV in fast mode and -0.079 mV in low-power mode.

## Bench reading of V_EB1

conversion.sp takes V_EB1 at the 50 % crossing of TOPRST. At that instant V_EB1 is in a dip of 0.2 to 0.3 mV caused by the release, and the dip recovers in about 50 ns. The bench's ideal code therefore reads 1 to 4 LSB low, and code_error_lsb reads that much high. The size depends on where the solver's time points fall on the dip. Two runs of tt at 100 C with the same code of 840 read +3.58 and +1.29 LSB. When V_EB1 is taken 20 ns before the edge, or 50 ns before SAMPLE falls, the two readings agree within 0.1 LSB at every corner in the table. The conversion bench now reads V_EB1 20 ns before TOPRST falls. It still raises START 2 us after an operating point with TOPRST low, while the host must hold START low for 20 us after power-up. The judged conversion is the second one, which starts from a full sampling phase.
