# Buffer tail headroom at ff_hot

The input tail (XMTA, XMTB) sits one input-pair VGS below V_EB2, which falls to about 0.49 V at ff_hot. With the first 20 um input pair the tail had 123 mV of VDS against a VDSAT of 80 mV, a margin of 43 mV against the required 50 mV. Widening the pair to W = 40 um (L = 1 um) moved it deeper into weak inversion and lowered its VGS by 27 mV, which gives the tail 69 mV.

The margins below (VDS - VDSAT) come from the operating point of the buffer_loop circuit with the real core and dac, in plain ngspice at the corner files that signoff uses.

| Corner | V_EB2 (V) | Mode | Tail (mV) | Input pair (mV) | Output sink (mV) |
|---|---|---|---|---|---|
| tt | 0.643 | fast | 152 | 563 | 581 |
| ss_cold | 0.697 | fast | 170 | 316 | 642 |
| ss_cold | 0.697 | low power | 213 | 351 | 642 |
| ff_hot | 0.495 | fast | 69 | 934 | 413 |
| ff_hot | 0.495 | low power | 124 | 976 | 413 |

The core gives 0.697 V at ss_cold, below the 0.78 V of the plan. The follower was also run with IN on a source at 0.78 V at ss_cold, where the tail keeps 236 mV and the input pair 241 mV. With IN at 0.52 V at tt and 100 C, or 0.54 V at ss and 100 C, the tail keeps 75 and 70 mV. A V_EB2 of 0.49 V at tt or ss near room temperature would leave the tail at or below zero margin, but V_EB2 only gets that low near 100 C.
