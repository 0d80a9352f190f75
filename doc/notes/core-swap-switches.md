# Mirror swap switches

The sensor mirror's two 8-finger sources, A (XP3A and XP3B, net `srca`) and B (XP4A and XP4B, net
`srcb`), reach the pnp cascodes XPC3 and XPC4 through four PMOS switches. SWAP = 0 sends A to Q1
and B to Q2, and SWAP = 1 the reverse. The switches sit above the cascodes, which shield the pnp
nodes from the switches' on-resistance. A local inverter makes `swapb`.

| Device | Source | Drain | Gate | Size |
|---|---|---|---|---|
| XSWA1 | `srca` | `pmidq1` | SWAP | pfet_01v8, W=10 L=0.2, 4 fingers of 2.5 um |
| XSWB1 | `srcb` | `pmidq1` | `swapb` | as XSWA1 |
| XSWA2 | `srca` | `pmidq2` | `swapb` | as XSWA1 |
| XSWB2 | `srcb` | `pmidq2` | SWAP | as XSWA1 |
| XINVP | VDD | `swapb` | SWAP | pfet_01v8, W=1 L=0.5 |
| XINVN | VSS | `swapb` | SWAP | nfet_01v8, W=0.5 L=0.5 |

## Layout

The four switches are drawn alike, side by side in one row with their gates up, in the free
column of the loop mirror beside XP7, between the sensor trunks and the cascodes XPC3 and XPC4.
Four met2 tracks run across the row (`pmidq2`, `pmidq1`, `srcb`, `srca` from the bottom), and two
more above it carry SWAP and `swapb`. Each sensor trunk on met3 stops at its source track, and a
short met3 drop at the same x takes the drain track down to its cascode's landing. XINVP sits at
the end of the row. XINVN is drawn in the NMOS group, and SWAP and `swapb` cross the channel
between the groups. SWAP is labelled on metal in the top cell.

## Drop and headroom

In a scratch operating point of the startup deck on the schematic at ss_cold (1.62 V, 0 C), each
switch that is on drops 1.79 mV at the 2 uA of its branch, in both SWAP states.

The headroom command runs the sampling state twice, with SWAP = 0 and SWAP = 1, and reports the
least margin of both with its state and device. `signoff sim signoff/ragtempsense.toml headroom
--corner ss_cold --samples 40 -j 2` at commit 09df510 (extracted core, other blocks schematic)
gives these least margins over the 40 samples.

| Devices | SWAP = 0 | SWAP = 1 |
|---|---|---|
| every mirror and cascode device (saturation_margin) | 88.3 mV, comparator xt20, sample 22 | 88.3 mV, the same device |
| core devices | 108.0 mV, XNC2 | 108.0 mV, XNC2 |
| sensor mirror units XP3 and XP4 | 201.4 mV | 201.5 mV |
| pnp cascodes XPC3 and XPC4 | 477.4 mV | 477.4 mV |

The two states differ by less than 0.1 mV, because both switches in a path are equal and their
drop is small. Where both states give the same least margin the command names SWAP = 0.
