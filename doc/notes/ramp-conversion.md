# Ramp conversion: no operating point with the co-simulated control

The first version of `benches/ramp_conversion.sp` solved an operating point at full supply and
then ran the ramp, to compare the first code with the settled bias. ngspice then stopped with
"mismatched XSPICE/co-simulator input counts: 5/0", because the Icarus control loads only once a
run and the second analysis found no ports. The deck now runs the ramp alone and takes the settled
reference from the third conversion of the same transient, 28 us after the first.
