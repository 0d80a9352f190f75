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

## Results

Each row comes from one run of `signoff sim signoff/ragtempsense.toml model --corner C -j 1`, on
the extracted core with the other blocks as schematics. The tt run was made by
`make backend-constants` at commit a9a9d22, the other two at commit 4e2fcae, whose code is the
same. The error is worst at 100 C at every corner. CPU time is user plus system time of the
whole `signoff sim` command.

| Corner | inaccuracy_c | inaccuracy_lowpower_c | Mean error at 100 C, fast | Comparator offset sigma, fast and low-power | CPU time |
|---|---|---|---|---|---|
| tt | 1.146 C | 1.231 C | +0.33 C | 27.4 and 23.4 uV | 248 s |
| ss_cold | 1.067 C | 1.120 C | +0.26 C | 31.2 and 26.8 uV | 249 s |
| ff_hot | 1.322 C | 1.310 C | +0.42 C | 28.8 and 24.5 uV | 239 s |

Most of the mean error comes from the back end's purely PTAT ΔV_EB. Fitted to the tt sweep, it
misses the core's ΔV_EB by up to 71 uV, while a constant and a PTAT term would miss it by 10 uV.
The exact ratio of that sweep, trimmed at 35 C and read through the back end's curves without
quantisation, is off by -0.12 C at 0 C and +0.25 C at 100 C (a scratch calculation from the tt
run's core_sweep.csv).

## What the model leaves out

The noise of the pnp nodes is not in the model. The preamp's `.noise` run feeds the dac from
sources through noiseless 13 kohm resistors, as the noise bench does, so neither the V_EB1 noise
frozen when TOP is released nor the V_EB2 noise at each decision is counted. The comparator offset
and the preamp noise are taken at the corner's own temperature and used at every temperature of
the sweep, while kT/C follows the temperature. The LSB node of the dac is taken without its
parasitic capacitance, so the nominal weights are exact binary ones.
