# Core settling after the supply ramp

## Single gate line was too slow

The first core hung every PMOS mirror device on one gate line, with units of W=80 L=20 so that the sensor pair would match. That line carried about 60 pF and was charged by the 1 uA diode inside the beta-multiplier loop. Near the operating point the loop has a small-signal gain of 1/(1+ln 8), about 0.33, so the line settles with a time constant of C/(0.67 gm), about 6 us. A scratch copy of the startup bench gave settle_us of 19.2 at tt, 22.1 at ss_cold and 15.8 at ff_hot. Narrower units were faster (W=40 gave 10.2, 12.4 and 7.1) but left the sensor pair mismatch too close to 0.3 %.

## Separate sensor line without a kick

The sensor pair was then moved to a gate line of its own (sgate), fed by an NMOS copy of I_P into its own PMOS diode, and the PTAT loop kept small units (W=20 L=20). The loop then settled within 2.5 us of the ramp end, but sgate had to be pulled from VDD to VDD - 1.1 V by the 1 uA reference alone across about 33 pF. VEB1 and VEB2 entered their 0.5 mV band late, and the scratch startup bench gave settle_us of 19.0 at tt and 24.2 at ss_cold with W=60 sensor units, and 25.3 at tt and 31.9 at ss_cold with W=80.

## Fix

A second injector (XSJ) on sgate, driven by the same kick node as the loop injector, slews the sensor line together with the loop. The sensor reference runs at 0.75 uA and the two cascode bias branches at 125 nA each, so the core draws 9.1 uA at tt. The startup bench then gave settle_us of 10.1 at tt, 12.4 at ss_cold and 6.7 at ff_hot on the schematic, with VEB1 and VEB2 the last to enter their band at every corner. The note on the core start-up branch gives the figures of the kick capacitor and of the settling criterion on ΔV_EB and V_EB2.
