# Comparator offset bench accuracy

The first version of the comparator_offset bench gave different answers for the same circuit when only the time step changed. At tt without mismatch, the bisection found -36 uV with a print step of T/500, +20 uV with T/50 and -12 uV with T/1000. The cause is ngspice's default charge tolerance of 1e-14 C. That tolerance is about 2 mV on the 5.7 pF TOP node, and the truncation errors it allows stay on the floating TOP, INN and storage nodes.

The deck now sets `chgtol=1e-16`. With it, the results at T/50 and T/200, and with reltol 1e-4, all agree within one step of the search (8 uV at TOP). The bench keeps the T/50 step, so a run costs about 9 to 15 s of CPU in either mode when run alone.

Every step of the search sees the same mismatch draw, because the VEB2 source is moved by alter and the circuit is never reset. The bench shows this with same_chip_uv, the change in the stage 1 storage voltage between the first and the last step. Over the 160 mismatch runs it stayed within 0.05 uV, while the storage voltage itself spread with a sigma of about 18 mV.

The mismatch results are below (`signoff sim signoff/ragtempsense.toml comparator_offset --samples 40 -j 2`, 160 runs, 31.5 CPU-minutes in all, about 12 s a run). They are referred to TOP.

| Corner | Mode | Sigma (uV) | Range of 40 samples (uV) |
|---|---|---|---|
| ss_cold | fast | 25 | -59 to 43 |
| ss_cold | low-power | 21 | -43 to 35 |
| ff_hot | fast | 23 | -50 to 35 |
| ff_hot | low-power | 20 | -42 to 35 |

The worst mean plus or minus 3 sigma is -76 uV (ss_cold, fast), against the 0.6 mV limit and the 0.3 mV target.

## Shorter search

The search later moved to a span of ±1 mV at the VEB2 source, because the 3σ offset is under
0.1 mV and the ±5 mV span spent four of its twelve transients far from any sample's offset. It
now bisects six times from 0, down to 16 uV at the source (13 uV at TOP), and runs a seventh
transient at an end of the span only when no step has reached that end, to prove that the offset
lies inside. A sample outside the span still fails the row with 99 mV. The TOP gain is taken from
the first two steps, which are 0.5 mV apart. In two samples at ss_cold in fast mode (`signoff sim
signoff/ragtempsense.toml comparator_offset --corner ss_cold --schematic --samples 2 --at
lpmode=0`) every end was reached by a step, so each sample took six transients and 8 CPU-seconds,
against about 20 before.

## Two-stage bracket

Every offset in the table above lies within ±0.1 mV at the VEB2 source, so the first steps of a
±1 mV search only narrowed a span the offset was never near. The search now starts within
±0.25 mV and bisects four times from 0, to the same 16 uV at the source. When every step turned
DEC the same way, one transient at that end of the span checks whether the offset lies beyond it,
and an offset found beyond 0.25 mV is bisected five more times between 0.25 and 1 mV (12 uV).
Past 1 mV the row still fails with 99 mV. The TOP gain now comes from two steps 0.125 mV apart.

The three paths were tried at tt in fast mode, on the schematic comparator, by moving the VEB1
source of a copy of the bench (`signoff sim signoff/ragtempsense.toml comparator_offset --corner
tt --samples 0 --at lpmode=0`):

| VEB1 moved by | Transients | Offset at TOP | CPU |
|---|---|---|---|
| 0 | 4 | −0.0125 mV | 11.7 s |
| +0.5 mV | 10 | +0.393 mV (0.496 mV at the source, 0.484 mV expected) | 22.9 s |
| −1.5 mV | 11 | 99 mV, outside the span | 23.0 s |
