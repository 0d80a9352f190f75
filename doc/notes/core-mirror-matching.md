# Sensor mirror matching

The two pnp outputs need sigma(dI/I) of at most 0.3 %. With two 1 uA units per output, that sigma equals the sigma of one unit. The kit gives pfet_01v8 a threshold mismatch of 5.856 mV um over the root of the gate area, and L cannot exceed 20 um (the model's longest bin).

In strong inversion the current mismatch of a unit falls only as 1/L, so at L=20 it stays at 0.31 to 0.34 % at ss_cold for any W from 1 to 20 (scratch operating points). Wider units move into weak inversion, where the mismatch falls with the root of the area. Over 40 mismatch samples at ss_cold (scratch operating points, seeds 1 to 40), units of W=20, 60 and 80 gave 0.347 %, 0.272 % and 0.248 %.

Two L=20 devices in series would match better, but the upper one works in triode and would fail the saturation check, so they are not used.

The core uses W=80 L=20 units, two per output. Over 40 samples the final core gives 0.242 % at ss_cold and 0.217 % at tt (scratch operating points, seeds 1 to 40). The same runs show a least saturation margin of 103 mV at ss_cold (XNC2) and 129 mV at tt (the XN2 units), counting every mirror, cascode and bias device but not the start-up devices.
