# Headroom and extracted drain order

With every block drawn, saturation_margin read −332 mV on all 40 samples at ss_cold, at an NMOS of
the B2 switch's driver in the DAC (the inverter from bitb to refon). That device is logic, not a
mirror, and the headroom command had taken its gate line bitb for a bias line.

Magic names a MOSFET's two diffusions in no fixed order. In the extracted DAC the long PMOS of the
same driver reads "VDD bitb refon", with its drain on VDD. The command's cascode rule looks for a
device whose drain feeds another device's source, with that device's drain on the first one's gate.
The input inverter's PMOS (source VDD, drain bitb) and the misread PMOS (drain VDD, gate bitb) met
that rule, so bitb became a bias line and every device on it was judged as a mirror device.

The command now turns each device so that its source sits on the rail whenever one of its
diffusions is on the rail (VDD for a PMOS, VSS for an NMOS), before it looks for diodes and
cascodes. A test in `tests/test_headroom.py` writes one inverter's PMOS drain first and expects no
bias line. On the extracted netlists at ss_cold without mismatch (`signoff sim
signoff/ragtempsense.toml headroom --corner ss_cold --samples 0`) the command finds 148 devices,
83 in the core, 47 in the comparator and 18 in the buffer, and the least margin is 114.7 mV, at a
core device.
