# dVEB of the pnp model

With ideal, equal 2 uA sources on one pnp_05v5_W3p40L3p40 against eight, the kit's model gives dVEB of 49.52 mV at 0 C, 54.45 mV at 27 C and 67.78 mV at 100 C at tt (scratch operating points). That is 1.2 to 1.4 % above (kT/q) ln 8, which is 48.95, 53.78 and 66.87 mV. In a scratch copy of the model with the recombination base current (ise), the emission-coefficient terms, the high-injection knee and the series resistances removed, dVEB still read 0.6 to 0.8 % high, so the offset belongs to the model and was not traced further.

The core reproduces these values within 0.02 mV. The startup bench's operating point at tt gives 49.52 mV at 0 C and 67.80 mV at 100 C (scratch runs of the bench at those temperatures). The Python model should take dVEB from the transistor runs rather than from (kT/q) ln 8.
