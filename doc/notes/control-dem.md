# Control: DEM mode

In DEM mode the control swaps the sensor mirror's two sources between conversions. Output SWAP
drives the core's swap switches, and output PHASE tells the host which of the two states the code
beside it was converted in. The host reads codes in pairs of PHASE 0 and 1.

## Operation

The host sets DEM with START low, as it sets MODE. While the synchronised START is low, SWAP and
PHASE are held at 0, so the first conversion after START rises always runs with SWAP = 0. At
every return to sampling (the rising edge into cycle 13) the control does three things on the same
edge:

| Register | Loaded with |
|---|---|
| CODE | {B9..B1, DEC} of the conversion that has just finished |
| PHASE | the SWAP value that this conversion ran with |
| SWAP | its inverse when DEM is high, 0 when DEM is low |

SWAP therefore changes only at the edge into cycle 13 and at the return to idle. Every conversion,
counted from its return to sampling to its last decision, runs with one SWAP value, and the mirror
has cycles 13, 0 and 1 to settle before TOPRST falls. With DEM low SWAP never leaves 0, which is
the state that a conversion without DEM has always used.

The control takes DEM only at cycle 13. A separate take in idle is not needed, because SWAP is
cleared there whatever DEM is. A DEM change under a START low pulse too short for the synchroniser
is followed at the next cycle 13, as MODE is.

PHASE is cleared together with CODE whenever the synchronised START is low, so both read 0 after
three rising edges with START low from power-up.

## Testbench

The DEM cases run in `rtl/tb/ragtempsense_control_tb.sv` after the existing cases, and their
failures are counted on their own (`logic.dem_icarus_failures`, `logic.dem_verilator_failures`).
The reference model of the bench follows SWAP and PHASE in both clock phases of every cycle of the
whole bench, DEM off included. On top of that, the bench checks that:

- SWAP holds from the return to sampling to the last decision of every conversion,
- PHASE at each DONE equals the SWAP read at the first decision of that conversion,
- nine DEM conversions in two runs give SWAP 0, 1, 0, 1 and so on from each start,
- START falling in each of cycles 0 to 13 of a conversion with SWAP = 1 clears SWAP and PHASE,
- six conversions after DEM went low with START low never move SWAP,
- a DEM change under a START pulse that the synchroniser misses is followed at cycle 13.

To check that the DEM cases can fail, five changes were made to scratch copies of the RTL of
commit e56f7b4 and simulated in Icarus. Each raised DEM failures and left the rest of the bench at
0 failures.

| Change of the RTL | DEM failures |
|---|---|
| SWAP never toggles | 614 |
| SWAP toggles with DEM low too | 2684 |
| PHASE takes the new SWAP instead of the old one | 628 |
| START low does not clear SWAP | 589 |
| START low does not clear PHASE | 148 |

## Results

The figures below come from `signoff sim signoff/ragtempsense.toml logic --corner tt -j 1` at
commit a75c305.

| Figure | Value |
|---|---|
| logic.icarus_failures | 0 |
| logic.dem_icarus_failures | 0 |
| logic.verilator_failures | 0 |
| logic.dem_verilator_failures | 0 |
| logic.unknown_outputs (SWAP and PHASE included) | 0 |

The bench makes 52386 checks of its own and 13213 DEM checks in each simulator.

## A bench slip met on the way

The first DEM run reported one DEM failure: SWAP was 0, not 1, before START fell in cycle 13. The
bench waited for one DONE and then for cycle 13, which is the cycle 13 of the second conversion,
where SWAP has already toggled back to 0. The RTL was right. The case now goes to cycle 13 of the
first conversion, where SWAP has just turned to 1.
