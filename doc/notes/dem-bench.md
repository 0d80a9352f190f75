# DEM bench: the mismatch draw and the seed

The `dem` bench compares the difference of the two phases' codes from the whole macro with the
difference that the core and buffer alone predict at the same seed. For this to work the two
runs must draw the same mismatch for the core and the buffer. The kit draws its mismatch per
device in the order that ngspice expands the instances, so the core deck places the PTAT replica
chain, then the core, then the buffer, exactly as the macro deck does. On the schematic at seed 7
the two runs agreed within 20 nV on ΔV_EB, V_EB2 and VREF.

## Seed chosen by a scan of another netlist

The first version fixed seed 30, the largest swap in a scan of seeds 1 to 64 made on a
hand-assembled netlist. In the bench it gave a swap of only 2.5 LSB, because signoff's netlist
orders the devices differently, so the same seed draws another chip, and the extracted core
changes the order again. At 2.5 LSB the codes' truncation alone can move the ratio by 40 %.

The bench now runs the core and buffer alone at seeds 1 to 32 (about 0.3 CPU-seconds each), with
the kit's mismatch_factor at 3, and converts the whole macro at the seed with the largest
predicted swap. On the extracted core at tt this is seed 17, with a predicted difference of
−10.1 LSB, a measured one of −10 LSB and a ratio of 0.99. The bench voids its figure when the
largest prediction is under 4 LSB, so a future netlist that no longer gives a large swap fails
rather than passing on noise.

## Measures printed twice

ngspice prints every `meas` result under its own name, so a measure named like the figure it
feeds is printed twice and the bench's reader refuses it. The deck's measures now have short names
of their own (`code2`, `phase3`).
