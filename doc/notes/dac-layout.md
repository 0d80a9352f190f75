# DAC layout

The DAC is drawn by `layout/ragtempsense_dac.py`. C_in's 192 units and the MSB array's 31 sit in
a 15 by 15 common-centroid array with two spare dummies. The LSB array's 31 units sit in a 4 by 8
array beside it, with a spare unit whose plates are both on lsb. Each array has a ring of dummy
units whose plates are on VSS. The bridge unit takes the place of a dummy in the first array's
right column, so it faces the LSB array and TOP never enters it, and a met2 link under the
dummies joins its lower plate to the lsb spare. The bit switches, the sample phases and the input
switches form one band of devices under both arrays, and the TOP and lsb reset switches form a
second band above the LSB array. The plate lines run on met2 under their columns and meet one
met1 track per plate net under the bottom row of dummies, whose plates shield them.

Each failure below was met in `signoff run signoff/ragtempsense_dac.toml --only drc,lvs,pex` or in
the couplings of `signoff extract signoff/ragtempsense_dac.toml ragtempsense_dac`.

## Unit pitch

Magic keeps a capm 1.34 um from any met3 that is not its own plate (capm.11), so the plates sit
1.2 um apart and the column pitch is 4.98 um. Each plate reaches 0.44 um below its capm to hold the
via2 to its plate line, or the via3 that ties a dummy's top plate to its plate, which makes the row
pitch 5.28 um.

The first landing via2 was 0.12 um from the capm. Magic reported capm.8 (0.1 um) at every one of
them, because it measures its via2 tile larger than the cut. The via2 is now 0.16 um clear.

## Coupling to TOP

Magic counts met4 over a capm as coupling from the top-plate net to the unit's own bottom plate,
through the capm. Every unit's via3 landing and met4 stub therefore adds about 0.3 fF between its
two plates, beyond the MIM device. Each unit is drawn alike to keep this term in every weight in
the same proportion: the same stub, and one met4 trunk on the stub's side, shared by each pair of
columns. The bridge pairs with the first array's last active column in the same way. The sums by
net are then mostly this term, and what matters is the part beyond it:

| Net | Units | Coupling (fF) | Per unit (fF) |
|---|---|---|---|
| TOP to bpin | 192 | 57.72 | 0.301 |
| TOP to plate9 | 16 | 4.722 | 0.295 |
| TOP to plate8 | 8 | 2.365 | 0.296 |
| TOP to plate7 | 4 | 1.290 | 0.322 |
| TOP to plate6 | 2 | 0.610 | 0.305 |
| TOP to plate5 | 1 | 0.312 | 0.312 |
| TOP to lsb, the bridge | 1 | 0.273 | 0.273 |
| lsb to plate4 | 16 | 4.570 | 0.286 |
| lsb to plate0 | 1 | 0.273 | 0.273 |

TOP has no coupling to plate0 to plate4, to the bit lines, to SAMPLE or to the phase nets. With
25 fF units, the weights from the extracted netlist are within 0.26 LSB of binary (B4 −0.25 LSB,
B9 −0.11 LSB, B7 +0.11 LSB).

TOP to TOPRST and to toprstb read 0.33 and 0.22 fF while the TOP strips of the reset switches ran
down to a channel track beside the gate risers. The TOP strips now rise on stacked vias to met4,
and TOP joins them beside the band, clear of its channels. The two couplings read 0.029 and
0.040 fF.

A dry run that measures the mirrored reset band kept its via stacks in the band's list, and TOP's
met4 then ran down into the bottom band, 0.26 fF from the bitb node of the B2 switch. The band now
clears its stacks on every draw.

## The lsb node

With a trunk in every gap of the LSB array, lsb had 15.6 fF to VSS, mostly met4 fringe to the
substrate through the gaps. Every LSB weight was then about 2 % low. With one trunk for each pair
of columns, lsb has 10.3 fF to VSS and 11.4 fF to all fixed nodes, and B4 reads −0.25 LSB.

## Devices

The gate contact of a 0.15 um gate rises into the channel between its two strip contacts, so
every source and drain strip is drawn 0.64 um wide. The schematic's ad, as, pd and ps follow these
strips. The two L = 4 um PMOS of each bit switch are drawn with the channel along y and contact
regions of 0.36 um, and each 2 um input switch is drawn as two devices of 1 um.

Implants drawn device by device left 0.05 um gaps between neighbours (nsdm.1, psdm.1). One implant
now covers each row. The via stack on each TOP strip left a met3 pad of 0.16 um² (m3.6), so it
carries a 0.5 um square of met3.

## Area

The block measures 118.2 by 106.8 um, 12,625 um², against a goal of 10,000 um². The two arrays
with their rings take 9,180 um² at the pitch that capm.11 and the landing set. A crossbar of met3
tracks below the arrays took 7 um of height until the plate nets moved to met1 under the bottom
row of dummies.

## What the weight command reads

`python3 -m ragtempsense.dacweights couplings` (bench dac_couplings) and `... weights` (bench
dac_weights, at each corner's MIM) read the extracted DAC. With TOP and lsb floating and every
other net driven, each bit's weight is its plate's effective capacitance onto TOP, plus VDD/VREF
times that of its bit line and driver nets. The DAC's own LSB is the sum of the weights over
1023. From the extraction above, the worst weight is bit 4 at −0.23 LSB (tt) to −0.27 LSB
(ff_hot, whose smaller MIM weighs the fixed 11 fF on lsb more), and C_in sits 0.04 to 0.05 %
above 6144 LSB. Beyond each net's share of the 0.300 fF per unit, TOP sees +0.088 fF to plate7,
−0.084 fF to plate9, −0.027 fF to lsb and +0.042 fF to bpin, and 0.040 fF to toprstb, the largest
logic line.
