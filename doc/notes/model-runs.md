# Block runs of the model

The model bench (`python3 -m ragtempsense.model`) takes its parameters from 140 ngspice runs at
its corner. The chip population is fitted to 30 core and 10 comparator mismatch samples, and 1000
chips are drawn from it. Each problem below was met while building it, with its cause and the fix.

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

## Both SWAP states in one run

Each core mismatch sample is read at SWAP = 0 and again at SWAP = 1 in the same ngspice run
(`alter vswap` between two operating points), so both states carry exactly the same mismatch. The
sample's ΔV_EB and V_EB2 are then split into a part even in SWAP, which stays in a DEM pair, and a
part odd in SWAP, which a pair cancels. The odd part of ΔV_EB is the mirror term. Its sigma at
35 C is printed as `mirror_swap_uv`. The buffer offset is read at SWAP = 0 only.

## Seeds and another draw

Every seed of the model is offset by `SIGNOFF_SEED`, and the model prints the seeds it used. The
seeds of one draw lie 1000 apart from those of the next, so two draws never share a sample. The
model stops with an error when the variable is missing.

Note that `signoff` fills `SIGNOFF_SEED` only on a mismatch sample of a row. The inaccuracy row
has no samples, so a plain run gets an empty value (the model's draw 0), and
`signoff sim ... model --seed 11` alone gives exactly the figures of the plain run. To get other
draws, you add `--samples 2`, which runs the plain draw and two more with `SIGNOFF_SEED` set to
110001 and 110002. That costs three model runs a corner.

## The one-against-seven fault and the trim limit

The back end now refuses a trim beyond ±20 mV. A core of one emitter against seven reads about
6 % low, which needs a trim of about 40 mV, so every chip of such a core is refused and the model
prints 999 for its inaccuracy figures (tests/test_model.py shows this on ideal chips). The planted
fault used to fail the inaccuracy row with 3.5 to 3.8 C, and later with 999 at all three corners.
It now aims at the model's own row dveb_design, which holds the nominal core's ΔV_EB at 35 C within
±1 % of the back end's curve at tt alone. One emitter against seven reads ln 7/ln 8 − 1, about
−6.4 %, and the fault reruns one model instead of three.

## Results

The rows below come from one command at commit 4d09d11, on the schematic core, because the
drawn core does not have its SWAP switches yet:

    signoff sim signoff/ragtempsense.toml model --corner tt,ss_cold,ff_hot --schematic --samples 2 --seed 11 -j 2

Draw 0 is the plain run that CI makes. The other two draws change every seed of the model. All
figures are |mean| + 3 sigma over 0 to 100 C in C, except `mirror_swap_uv`.

| Corner | Draw | inaccuracy_c | inaccuracy_lowpower_c | inaccuracy_avg4_c | inaccuracy_dem_c | inaccuracy_dem_avg2_c | mirror_swap_uv |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.823 | 0.888 | 0.714 | 0.786 | 0.733 | 47.3 |
| tt | 110001 | 0.857 | 0.909 | 0.762 | 0.745 | 0.715 | 59.9 |
| tt | 110002 | 0.762 | 0.779 | 0.623 | 0.656 | 0.619 | 58.0 |
| ss_cold | 0 | 0.812 | 0.828 | 0.725 | 0.781 | 0.747 | 48.3 |
| ss_cold | 110001 | 0.867 | 0.891 | 0.781 | 0.760 | 0.742 | 61.1 |
| ss_cold | 110002 | 0.751 | 0.805 | 0.581 | 0.622 | 0.566 | 59.2 |
| ff_hot | 0 | 0.917 | 0.959 | 0.811 | 0.879 | 0.828 | 46.1 |
| ff_hot | 110001 | 0.975 | 0.989 | 0.851 | 0.858 | 0.818 | 58.3 |
| ff_hot | 110002 | 0.835 | 0.868 | 0.701 | 0.758 | 0.709 | 56.5 |

The figure moves by up to 15 % between draws of one corner. At the first release the model gave
1.146 C at tt on the extracted core, with a mean error of +0.33 C at 100 C. Most of the drop comes
from the back end, which now reads code + 1/2 and fits ΔV_EB with a constant and a PTAT term. The
back end's own error at 100 C (a nominal chip's exact ratio read through its curves) was +0.25 C
on the extracted tt sweep of the first release and is +0.04 C now, and the mean error of the
population at 100 C is now +0.04 C. DEM pairs gain only a few hundredths of a degree on
draw 0, because the 35 C trim already removes most of the mirror term.

The back end constants were fitted by `make backend-constants BACKEND_VIEW=--schematic` at
commit a6c368f, whose tt sweep is the same as that of the run above. Their residuals are 10.3 uV
on ΔV_EB and 8.3 uV on V_EB2.

## CPU time

CPU time is the user and system time of the whole command at tt with `-j 1` on the schematic core.

| Model | Command | CPU time |
|---|---|---|
| before the paired runs, commit 54579e6 | `signoff sim signoff/ragtempsense.toml model --corner tt --schematic -j 1` | 170 s |
| with paired runs and the budget, commit a6c368f | `make backend-constants BACKEND_VIEW=--schematic` (the same command, and the GDS script) | 189 s |

In wall time, the core runs take about 44 s (37 s before the paired reads), the twenty comparator
searches about 130 s, and the chips, the five readings and the budget about 9 s.

## Error budget at tt

Each source is drawn alone on 1000 chips, on top of the noise and quantisation that every reading
has, and every other source keeps its nominal or mean value. The figure is |mean| + 3 sigma in C
at one temperature, from `budget.csv` of the tt run above. The mirror is the SWAP-odd part of the
core mismatch, and the rest of the core is its even part. The back end row is the error of a
perfect nominal chip, its exact ratio read through the back end's curves. The last two columns
give the sigma that a source adds to noise and quantisation alone, in quadrature.

| Source | 0 C | 100 C | 0 C, DEM | 100 C, DEM | Added sigma at 100 C | Added sigma at 100 C, DEM |
|---|---|---|---|---|---|---|
| Mirror | 0.699 | 0.519 | 0.511 | 0.384 | 0.057 | 0 |
| Rest of the core | 0.784 | 0.776 | 0.648 | 0.708 | 0.196 | 0.189 |
| pnp process spread | 0.681 | 0.540 | 0.526 | 0.430 | 0.072 | 0.057 |
| Buffer offset | 0.658 | 0.495 | 0.509 | 0.402 | 0.024 | 0.026 |
| Comparator offset | 0.701 | 0.524 | 0.532 | 0.406 | 0.058 | 0.038 |
| Capacitors | 0.688 | 0.510 | 0.549 | 0.406 | 0.047 | 0.037 |
| Noise and quantisation alone | 0.665 | 0.492 | 0.520 | 0.391 | | |
| Back end curve | 0.041 | 0.043 | 0.041 | 0.043 | | |

Noise and quantisation dominate (sigma 0.21 C at 0 C and 0.15 C at 100 C for one conversion).
Of the mismatch terms, the even part of the core, mostly the pnp pair, is the largest, and DEM
of the mirror does not touch it. Averaging, or rotating the unit that serves as Q1 among the nine
pnps, are the steps that would pay next.

## What the model leaves out

The noise of the pnp nodes is not in the model. The preamp's `.noise` run feeds the dac from
sources through noiseless 13 kohm resistors, as the noise bench does, so neither the V_EB1 noise
frozen when TOP is released nor the V_EB2 noise at each decision is counted. The comparator offset
and the preamp noise are taken at the corner's own temperature and used at every temperature of
the sweep, while kT/C follows the temperature. The LSB node of the dac is taken without its
parasitic capacitance, so the nominal weights are exact binary ones.

A conversion in DEM mode sees the settled operating point of its SWAP state. The step of V_EB1
and V_EB2 when SWAP changes is not modelled, and the buffer offset of a chip is the same in both
states. The budget draws one source at a time, so its rows do not add up to `inaccuracy_c`.

The agreement bench now converts the model's nominal chip against the buffer output, with the
mean fast-mode offset of the model's ten comparator samples searched at the bench's temperature.
It could not be run at commit 4d09d11, because `benches/conversion.sp` still instantiates the
analog level without its new ports. Its arithmetic is covered by tests/test_agreement.py.
