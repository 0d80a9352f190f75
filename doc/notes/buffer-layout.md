# Buffer layout

The reference buffer is drawn by `layout/ragtempsense_buffer.py` with klayout.db, and `make gds-buffer` writes `build/gds/ragtempsense_buffer.gds`. The cell measures 48.3 by 44.2 um (2,136 um²). You check it with `signoff run signoff/ragtempsense_buffer.toml --only drc,lvs,pex`, and `signoff extract signoff/ragtempsense_buffer.toml ragtempsense_buffer` writes the extracted netlist in about 2 s of CPU.

| Group | Drawn as |
|---|---|
| Input pair | XM1 and XM2 as a cross-coupled quad of four units (W = 20, L = 1, four fingers of 5 um), XM1A and XM2A in the lower row, XM2B and XM1B above them, one dummy finger at each row end, all under one LVTN region. The sources of both rows are joined across the row gap. |
| Mirror load | XM3 and XM4 side by side on one diffusion, sharing their VDD source strip and one gate line |
| Output stage | XM5 (six fingers of 6 um) beside the load in the same n-well, with the inverter's PMOS |
| Bias row | XMSB, XMTB, XMTA, XMREF and XMSA along the bottom with their gates below, then the switches XSWB, XSWL, XINVN and XSWZ |
| Miller capacitor | XCC, a 15 by 15 um cap_mim_m3_1 at the top right, top plate (STG1) on met4, bottom plate (ZA) on met3 |
| Zero resistor | fifteen res_high_po strips of 11 um (0.69 um wide), RZA the top five and RZB the next ten, joined head to head on met1, with a dummy strip on VSS at each end |
| Rings | a p+ ring on VSS around the NMOS devices and the resistor, an n+ ring on VDD around the n-well |

The schematic carries the same units and segments. Every MOSFET has its drawn fingers and the junction areas and perimeters that Magic extracts. The ports INP, INN, OUT and LP are labelled on their met3 trunks, IB on its met2 track, VDD and VSS on the rings.

## Routing

Each row's source and drain strips run on met1 to met2 tracks in the channel beside the row, and met3 trunks join the channels. The trunks of STG1, DIO and TAIL run straight over the quad, and the top plate of XCC reaches the STG1 trunk on met4. The top side of the p+ ring and the bottom side of the n+ ring carry no met1, so that the gate stubs and strips can cross them on met1.

## Problems met while drawing

The first DRC run flagged li.3 at every gate of L = 0.15 um. The li1 over the poly contact of such a gate came within 0.1 um of the source and drain strips diagonally. Short gates now place their contact 0.3 um from the diffusion.

The resistor's own psdm ended 0.375 um from the ring's (psdm.1 asks for 0.38 um). The resistor's psdm now reaches the ring, so the two are one region.

A via pad for STG1 placed 1.3 um left of the capacitor broke capm.2b_a and capm.11, which keep unrelated met3 1.2 um from the bottom plate and 1.34 um from capm, and met3.6 on its own small area. The top plate now leaves on met4 to the STG1 trunk, and no met3 of another net comes near the capacitor.

In the first routing, the trunks of STG1, DIO and TAIL stood right of the quad, and the tracks ran across the cell to them. The extracted buffer then read 66.7 degrees at tt in fast mode and 64.6 degrees in low-power mode, against 68.1 and 66.5 on the schematic before drawing. Removing the extracted capacitors of one net at a time from the fast-mode deck raised the margin by 2.4 degrees for DIO, 2.4 for STG1 (its capacitance to ZA aside), 1.5 for OUT and 0.4 for TAIL. Because DIO sets the mirror pole and STG1 the pole of the zero resistor, the trunks were moved over the quad, the tracks were cut to the strips they join, and the STG1 link to the capacitor went up to met4. The wiring capacitance fell from 181 to 163 fF, and the margin rose to 68.0 and 66.1 degrees.

Every res_high_po instance carries one head resistance in the kit's model, so fifteen segments make RZA about 8 % and RZB about 9 % higher than one long strip of the same length. The schematic with the segments reads 1.1 degrees more than with single strips at tt in fast mode.

## The follower closes outside the cell

The drawn cell is the amplifier alone, with ports VDD VSS INP INN OUT IB LP, and the analog level
joins INN to OUT on the VREF net. A loop bench can only open a loop that it can reach, and with
XM2's gates joined to OUT inside the drawing no deck could break the follower at the output. A
closed follower with a series source at its input, T = (V(vref) − V(veb2)) / (V(in) − V(vref)),
was tried as a bench that holds the closed cell. It read 4 to 5 degrees above the opened loop on
the same netlists (74.8 against 69.6 degrees on the schematic at tt in fast mode), because it
leaves out the second path from VREF through the DAC and C_in back to V_EB2, so it cannot stand in
for the opened loop. With INN a port of its own, `benches/buffer_loop.sp` opens the loop between
OUT and INN and simulates the extracted cell. INN has its own met2 tracks and met3 trunk beside
INP, and once the macro is drawn the INN route can sense VREF at the DAC rather than at the buffer.

## Phase margin of the extracted buffer

`signoff sim signoff/ragtempsense_buffer.toml buffer_loop --corner tt` on the extracted buffer,
with the DAC and comparator still schematics, gives 67.9 degrees in fast mode (crossover
8.9 MHz) and 67.2 degrees in low-power mode (2.9 MHz), against 68.1 and 66.5 degrees on the
schematic before drawing.

The kit's model of cap_mim_m3_1 has an area term only, and Magic adds the fringe of the top plate
as 20 fF of wiring between STG1 and ZA, which is 4 % of XCC. Without that capacitor the margin read
1.4 degrees less at tt in fast mode, so this is how far the figures rest on Magic's fringe.

The tail (XMTA, XMTB) kept 171 mV of VDS − VDSAT in fast mode and 212 mV in low-power mode at
ss_cold, where V_EB2 is 0.697 V, in an operating point of the extracted cell before INN was
separated.
