# Core start-up branch

## Always-on pull-up

The first start-up branch pulled the kick node up with a pfet_01v8 of W=0.42 L=20 whose gate sat at VSS. In a scratch operating point at tt it drew 0.54 uA, which the pull-down (gate on ngate) could not outrun. The kick node stayed at 0.74 V, the injector sank 2.8 uA from the loop gate and I_P read 4.3 uA instead of 1 uA.

A pfet_01v8 or nfet_01v8 of W=0.42 L=20 also stops ngspice at ss with "Pclm is not positive", so no device of that size is used. W=0.5 runs at every corner.

## Pull-up gated by vbn

With its gate on vbn and its source on VDD (W=0.5 L=20), the pull-up was off at tt and ss_cold but still drew 0.26 uA at ff_hot, where the injector then sank 0.62 uA (scratch operating point at ff_hot). Moving its source to vbp turns it off once the core runs, because vbp - vbn stays below threshold at every corner. That device, however, had 10 um^2 of gate over the n-well, and during the ramp it coupled about 0.4 V onto vbn and held itself off. In a scratch copy of the startup bench at tt the core started only 3 us after the ramp had ended.

## Fix

The pull-up is now a pfet_01v8_lvt of W=0.42 L=1 from vbp, gated by vbn. Its small gate hardly couples into vbn, and its low threshold lets it start the core once VDD reaches about 1.3 V at tt, about 7 us into the ramp. Once the core runs it carries only leakage.

## Start-up fault

A copy of the core without the start-up branch (XSU, XSD, XSI and XSJ removed) was run in the startup bench at tt, ss_cold and ff_hot. The transient rests at zero current at all three corners (I_P below 0.002 uA) and settle_us reads 1e6. Even the operating point lands at zero current in that copy. Removing only the two injectors, or only XSU, gives the same transient result, while the operating point still finds the working state.

## Extracted core

With the core drawn, `signoff sim signoff/ragtempsense_core.toml startup` settles in 2.2, 4.6 and
2.2 us at tt, ss_cold and ff_hot, against 10.3 and 12.6 us at tt and ss_cold for the schematic in
the same run with `--schematic`. A plain ngspice run of the ss_cold deck on the extracted netlist
shows I_P at 0.002 uA 8 us into the ramp, 0.99 uA at 10 us and 0.83 uA, its operating point, by
14 us. The extracted gate lines carry far more capacitance than the schematic's wire estimates
(sgate 382 fF, 253 fF of it to VDD, and pgate 150 fF), and the loop now turns on at the end of the
ramp instead of some 10 us after it. The fault that leaves XSI and XSJ out still rests at zero
current at all three corners on the extracted core.
