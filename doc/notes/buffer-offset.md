# Buffer offset

The buffer's input offset reaches only V_EB2 in the code's denominator, where the one-point trim takes it out, so what matters is how far it moves after the trim. The closed follower was run in plain ngspice at tt with the kit's mismatch switch on, 1 uA PTAT into IB, IN on a source and seeds 1 to 30.

| Quantity | Mean | Sigma |
|---|---|---|
| Offset at IN = 0.64 V, 27 C | -0.05 mV | 2.7 mV |
| Change from 0 C to 100 C, same sample | 0.008 mV | 0.016 mV |
| Change from IN = 0.52 V to 0.76 V, same sample | 0.007 mV | 0.044 mV |

The temperature and common-mode runs used 20 seeds. Most of the offset comes from the PMOS load pair (XM3, XM4, about 2.4 mV of the 2.7 mV), which a four times larger load area would bring down to about 1.7 mV in all. The load was left small because its gate capacitance sets the mirror pole. Low-power mode and the corners other than tt were not run for offset.
