# Block runs of the model

The model bench (`python3 -m ragtempsense.model`) takes its parameters from about 140 ngspice
runs at its corner. Each problem below was met while building it, with its cause and the fix.

## Six digits from echo

The first runs printed results with `echo "$&name"`, which gives six significant digits
whatever `numdgt` says. A V_EB2 of 0.627462 V then carries only a microvolt, and the process
sensitivities came out as round numbers (866.00 uV). Every result is now printed with `print`
under `set numdgt=12`, as a line `result_NAME = VALUE`.

## Process variables that do not reach the pnp

The kit's pnp takes its process spread from two global variables, `sw_rdp` (through
`sw_func_rdp`, on I_S) and `sw_nw_rs_mult` (on beta and the Early voltage). A `.param` of either
name in the header, before or after the model files, left V_EB of a lone pnp unchanged to seven
digits, and `showmod` printed the same `bf`. Why ngspice ignores the later value was not traced.
The kit's own switch
was not used either, because `MC_PR_SWITCH` adds `exp(agauss(0, 0.12, 1))`, about 1, to the corner
value of `sw_nw_rs_mult` instead of scaling it. The model now writes a copy of the corner's
parameter file with one variable scaled by its kit sigma (3.75 % for `sw_rdp`, a lognormal 0.12
for `sw_nw_rs_mult`), and a header that includes the copy. One sigma of `sw_rdp` moves V_EB2 by
about 0.98 mV at 35 C and ΔV_EB by 3 uV.

## Many cores in one run

Putting every mismatch sample into one deck as its own copy of the core was tried to save start-up
time. The operating point then took 1.1, 3.1 and 16.8 s of CPU for 1, 3 and 10 copies, and 108 s
for 30, so nothing was saved. The 30-copy runs also gave a buffer offset sigma of 4.4 mV against
2.9 mV from 30 separate seeds. That difference was not traced. Every sample is now a run of its own
with its own seed, which serves its three temperatures.

## Gmin stepping

Every operating point of the core went through gmin stepping (dynamic stepping fails, true
stepping completes) and took about 1 s. With `.options gminsteps=0` ngspice uses source stepping,
takes about 0.5 s and lands within 0.5 uV of V_EB2. The core decks set that option.

## Both modes of the offset search in one run

An offset search in fast mode followed by `alterparam lpmode=1` and `reset` printed nothing for
the low-power search. Each sample now runs twice with the same seed, once a mode. The two offsets
of a sample correlate at 0.96 to 0.99 over the ten samples, which shows that both runs drew the same
comparator.

## Temperature sweeps without the kit's start-up file

In plain ngspice, without the start-up file that `signoff` writes (`set ngbehavior=hsa`), a
`dc temp` sweep of the core gave V_EB2 32 uV away from a run with `.temp 100`, and 240 uV away on a
mismatch sample. With that start-up file the two agree within 1 uV. The model runs one operating
point for every temperature with its own `.temp`, which does not depend on the start-up file.
