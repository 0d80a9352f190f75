# SR latch operating point

The SR latch behind the StrongARM latch is a pair of cross-coupled NOR gates that holds DEC while LATCH is low. In the first version, the operating point placed that pair at its balanced point with both inputs low, and it drew about 10 uA through both gates. A transient started from that point also began with an undefined DEC. An operating-point run of the cell at tt, outside signoff, showed the extra current.

The NOR gate that drives the output inverter now has AZ2 as a third input. While AZ2 is high during sampling, DEC is forced to 1 and the pair has only one solution. The control ignores DEC until the first LATCH rise, so this costs nothing. With the fix, the same run gives 22.4 uA in fast mode and 6.8 uA in low-power mode, with AZ2 high.
