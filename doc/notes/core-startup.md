# Core start-up branch

The beta-multiplier can rest at zero current, so a static start-up branch kicks it. The node
`kick` drives two injectors, XSI on the loop gate line `pgate` and XSJ on the sensor gate line
`sgate`. XSU pulls `kick` up from `vbp` while `vbn` is low, and XSD pulls it down once `ngate`
rises, so the branch carries only leakage while the core runs. XCK, a cap_mim_m3_1 of 10 by 10 um
(about 200 fF) from `kick` to VDD, lifts `kick` with the supply ramp. It sets the kick, and the
routing around `kick` no longer does.

## How the kick sets the settling time

During the ramp nothing can conduct until VDD passes about 1.3 V at ss_cold, while the injectors
turn on below 1 V. A full kick therefore holds both gate lines near VSS for several microseconds.
I_P is within 1 % about 3 us after the ramp, but `sgate` carries 33 pF on the 0.75 uA reference
diode, whose time constant is 2 to 3 us near the operating point. The sensor mirror starts
overdriven (V_EB1 reaches 0.80 V against 0.746 V at ss_cold) and V_EB2 is the last quantity to
enter its band. A kick that leaves `sgate` nearer its operating point settles sooner.

## What the routing did

Without XCK, `kick` is fed through XSU from `vbp`, which the long diode XPB holds just below VDD
with a few nanoamperes during the ramp (30 fF held `kick` 0.2 V behind `vbp`). On a node fed that weakly, the 30 fF of extracted routing
decided the kick. Two of its capacitors sit across an injector's gate and drain and act as Miller
capacitors: 12.8 fF from `kick` to `vbn` (XSU's gate, still floating during the ramp), so a rising
`kick` lifts `vbn` and throttles XSU, and 11.8 fF from `kick` to `sgate`, so XSJ pulling `sgate`
down pulls its own gate down. The routing therefore weakened the kick. In the extracted core,
`kick` was at 0.46 V 5 us into the ramp against 0.74 V in the schematic, `sgate` fell only to
0.37 V instead of 0.05 V, and the core settled sooner. Gate-line capacitance was not the cause.

Scratch runs of the startup bench at ss_cold on the extracted netlist of commit 8be708e, with
capacitors removed from it by hand (V_EB1 and V_EB2 within 0.5 mV, the bench's criterion then):

| Capacitors removed | Settling after the ramp |
|---|---|
| none | 4.6 us |
| `kick` to `vbn` | 7.2 us |
| every capacitor on `kick` | 12.6 us |
| every capacitor | 12.5 us |
| schematic | 12.6 us |

## Choosing the capacitor

You can set the kick with a capacitor from `kick` to VSS, to `vbn` or to `sgate`, but each of
these only slows a kick that still rests on nanoamperes, and the result depends steeply on its
value. In scratch copies of the startup bench on the schematic at ss_cold, 30, 100 and 300 fF to
VSS gave 18.0, 24.0 and 32.1 us. The same values to `vbn` gave 12.4, 13.9 and 32.7 us. To `sgate`,
15, 40, 60 and 100 fF gave 12.3, 9.0, 12.1 and 16.8 us, and 52 fF with the extracted 12.8 fF to
`vbn` and 7.5 fF to VSS added gave 16.1 us.

A capacitor to VDD instead makes `kick` follow the ramp, so every corner gets the full kick and the
time is set by the sensor line's recovery. With 100 fF the scratch runs gave 10.7, 12.9, 8.2 and
12.3 us at tt, ss_cold, ff_hot and ss_cold at 100 C, and 10.5, 12.7, 7.9 and 12.0 us with the
extracted capacitors above added. With 300 fF the two sets differ by at most 0.1 us. XCK is placed
right of the pnp array, with its bottom plate on VDD so that its substrate capacitance loads the
supply and not `kick`.

## Results

Settling is judged on ΔV_EB within 20 uV (a quarter LSB) of the operating point, V_EB2 within
0.5 mV and I_P within 1 %, and a run whose current ends outside 0.5 to 2 uA reads 10^6 us. Every
figure below is `startup.settle_us` from `signoff sim signoff/ragtempsense_core.toml startup
--corner C` (extracted) or the same with `--schematic`, at commit 5249c30.

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 11.1 us | 10.9 us |
| ss_cold | 13.3 us | 13.1 us |
| ff_hot | 8.6 us | 8.5 us |
| ss_cold at 100 C (`--at temp=100`) | 12.9 us | 12.7 us |

V_EB2 is the last to settle at every corner. At ss_cold on the extracted core the current is
within 1 % 13.7 us after the start of the ramp, ΔV_EB within 20 uV at 14.3 us and V_EB2 within
0.5 mV at 23.3 us, so the host's 20 us after VDD reaches 1.62 V leaves 6.7 us. The macro
configuration gives the same 12.9 us at ss_cold and 100 C (`signoff sim signoff/ragtempsense.toml
startup --corner ss_cold --at temp=100`, extracted core). Note that the drawn core now settles
later than before at ss_cold (13.3 us against 4.6 us), because the old figure rested on the
weakened kick.

## Start-up fault

The planted fault leaves XSI and XSJ out of the schematic and the drawing. It still rests at zero
current at tt, ss_cold and ff_hot with XCK in place, and settle_us reads 10^6 us
(`signoff run signoff/ragtempsense_core.toml` at commit 5249c30).

## Earlier start-up branches

The first pull-up was a pfet_01v8 of W=0.42 L=20 with its gate on VSS. It drew 0.54 uA at tt, the
pull-down could not outrun it, and I_P read 4.3 uA. A device of W=0.42 L=20 also stops ngspice at
ss with "Pclm is not positive", so no device of that size is used.

With its gate on `vbn` and its source on VDD, the pull-up still drew 0.26 uA at ff_hot. Moving its
source to `vbp` turns it off while the core runs, because `vbp` − `vbn` stays below its threshold.
A long device there (10 um² of gate) coupled 0.4 V onto `vbn` during the ramp and held itself off,
so XSU is a pfet_01v8_lvt of W=0.42 L=1.

## Self-limiting kicks that failed

Each of these was tried in scratch copies of the startup bench on the schematic and dropped.

| Attempt | Result |
|---|---|
| XSU widened to W=2 L=0.5 | I_P read 1.385 uA at ff_hot against 1.366 uA, so XSU conducts in operation, and the routing still changed the settling time by up to 3 us |
| a third injector pulling `vbp` down with `kick`, to turn the reference's cascode on during the kick | XSU lost its supply, and the sensor line stayed at 1.07 V at ss_cold |
| a switch making the sensor reference a plain diode during the kick | with XSJ as drawn the diode could not hold `sgate`, and with a weaker XSJ (W=0.5, L of 4 to 20 um) `sgate` slewed too slowly, 19 to 38 us |
| a PMOS (W=20 L=20) sensing `sgate` that turns `kick` off once the sensor mirror conducts | it latched during the ramp, and the core rested at zero current at tt, ss_cold, ff_hot and ss_cold at 100 C |
