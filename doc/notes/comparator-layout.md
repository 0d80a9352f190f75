# Comparator layout

The comparator is drawn by `layout/ragtempsense_comparator.py`. Its transistors stand in five
tiers of rows, with gates joined by a poly strap above each device. Source and drain strips drop
on met1 into the channel below their row, and gates rise into the channel above it. Each channel
holds horizontal met2 tracks. A net that reaches two neighbouring channels crosses the tier
between them on met1 in a gap between two devices, and every other net with more than one track
gets a met3 trunk in a spine beside the tiers. The res_high_po chains sit above the tiers, and the
MIM capacitors sit on met3 and met4 over both. Each failure below was met in
`signoff run signoff/ragtempsense_comparator.toml --only drc,lvs` or in the comparator_offset
bench on the extracted netlist.

| Group | Drawn as |
|---|---|
| Stage 1 and stage 2 pairs | XA10/XA11 and XA20/XA21 each split in two halves on the diagonals of a cross-coupled quad, two rows, with a dummy at each end of each row |
| Loads | the eight stage 1 sources in one row (n p p n n p p n) between dummies and the LP switches, the stage 2 sources in a second group of the same row |
| Resistors | equal segments of 0.35 um res_high_po in series, joined on met1, mirrored about the VCM resistor |
| Storage capacitors | XC11/XC12, XC21/XC22 and XC23/XC24 side by side over the resistors, mirrored about the block's axis |
| StrongARM | input pair, cross-coupled pairs and precharge devices in mirrored order in the lowest tier, beside the logic |

## Capacitor spacing

MIM capacitors 1.2 um apart broke capm.2b, which asks for 1.2 um between the met3 bottom plates
(the plates extend 0.3 um past capm), and capm.11, which keeps 1.34 um between capm and any other
met3. The capacitors over the resistors are now 2.0 um apart.

## Capacitor tabs

Each capacitor reaches its channel through a met3 tab from its bottom plate and a met4 tab from
its top plate. When the tiers grew shorter, XN2 reached the channel under the resistors, and its
plates met the tabs of the capacitors above (capm.5, capm.8, via3.2 and a VSS to INN short). XN2
and XV6 now land their tabs in the channel under the lowest tier, and the script asserts that
they end 1.5 um below the top channel.

XC20 and XC21 land in the same channel from opposite sides, and their met3 tabs overlapped by
0.05 um. LVS reported out2n and latp joined, with the capacitor count one short. The script now
asserts that the tabs of one channel stand more than 1.5 um apart, and that no two capacitors
come within 1.9 um of each other.

## Injection into the signal nets

The first extraction that matched LVS put the offset of comparator_offset beyond the bench's
1 mV search at tt, with DEC stuck low. The coupling that differed between the two sides was large:

| Coupling | First cut | Now |
|---|---|---|
| INN to az2_d | 8.1 fF | 0.23 fF |
| INN to dp | 5.0 fF | 0.03 fF |
| in2p to az1_d (in2n) | 4.1 fF (0.05 fF) | 0.10 fF (0.10 fF) |
| out1n to TOPRST (out1p) | 5.4 fF (0.08 fF) | 0.08 fF (0.05 fF) |

XN1 sat at the end of the logic row, so INN had a track beside dp and the AZ2 driver in the
lowest channel. It now stands beside XV1 to XV3. The track packing had also put clock lines on
levels next to in2p and out1n but not next to their twins. The signal pairs now take levels of
their own in each channel, each pair between VSS shield tracks. With the tracks banded, the trunk
of latp still stood beside that of toprst_b in the spine (5.6 fF, against 0.07 fF on latn), so
the pairs' trunks now take fixed neighbouring columns with a shield column after them, and latp
and latn see 0.04 fF each. INP and INN run outermost on the left with a VSS trunk on each side,
which took INN's coupling to TOPRST from 0.98 fF to 0.17 fF (INP sees 0.10 fF).

The offset at tt is now −0.062 mV on the nominal chip (+0.0125 mV on the schematic), and three
mismatch samples give −0.113 to −0.062 mV with the DAC's schematic and −0.037 to −0.012 mV
with the drawn DAC. With the drawn DAC in fast mode, three samples give −0.063 to +0.013 mV at
ss_cold and −0.085 to −0.061 mV at ff_hot.

## Resistor segments

Each extra segment adds the resistance of two heads, so the chains of equal length measure a
little more than one strip would. The schematic carries the drawn segments, and with them the
stage 1 gain at tt is 18.8 against 18.2 in the schematic with one resistor each.

## Wiring capacitance

The estimated wire loads were 10 fF on out1n and out1p. Extracted, each carries about 40 fF to VSS
(mostly its shields), 27 fF to its twin and 48 fF to its storage capacitor's far plate beyond the
MIM itself. The preamplifier bandwidth in the noise bench at tt falls from 1.54 MHz on the
schematic to 1.02 MHz, and its input noise from 23.2 uV to 18.7 uV.

## Area

The first cut of this structure measured 27,700 um², with one row per tier, 0.5 um gaps between
resistor strips and a 0.5 um track pitch. Rows of less than half the width now share a tier, and
tracks whose spans are apart share a level. Resistor strips stand 0.21 um apart, which is Magic's
least spacing for res_high_po and passes the KLayout deck too, and the resistor block spans the
trunk spines as well. The logic of the lowest tier first stood as one NMOS group
and one PMOS group 45 um apart, so every logic net crossed the middle of the tier and no two of
their tracks could share a level (50 levels in the two channels beside it). The drivers, the
StrongARM and the SR latch now each keep their NMOS and PMOS groups side by side, which leaves 33
levels there.

The cell measures 118.5 by 128.3 um, 15,209 um², against a goal of 12,000 um². The channels
take about 60 um of its height, and the trunk spines about 24 um of its width.
