# CI's CPU time with every block drawn

CI must stay within 150 CPU-minutes. With the DAC, comparator and buffer simulated from their
extracted netlists, `make test` took 9,419 CPU-seconds of user time (157 CPU-minutes, 161 with
system time) in `.ci/run` on a clean clone of commit a008187, of which
`signoff run signoff/ragtempsense.toml` took 8,485 (141 CPU-minutes, against 106 at commit b48f408
with only the core drawn) and the four block configurations 819. An earlier clone of commit
6076a76, run while other simulations shared the machine, read 201 CPU-minutes for the macro's
configuration alone, and clones of dc890c7 and 42a4fdd, with the same circuits and benches, read 172 and
176 CPU-minutes for `make test`. A clone of ac47f89, with the same circuits and benches, read 425
CPU-minutes on a machine where the core's configuration alone, with nothing else running, took 66
CPU-seconds against 30 to 32 in the earlier runs; every configuration took 2.0 to 2.9 times its
earlier CPU time. A clone of f96e205 on the same machine read 479 CPU-minutes. This is unmet, and
`signoff/pending` says so.

The two clean runs of the same netlists also differ in a few figures by up to 0.6 LSB (dac_code at
ff_hot, 0 C read −1.55 and then −0.93 LSB at tt as its worst) and 0.03 C (inaccuracy at ff_hot).
The runs of ac47f89 and f96e205, of the same netlists with the same seeds, read mismatch sample 2
of conversion_mismatch at −1.34 and −0.34 LSB: one code apart, while the other four samples moved
by under 0.02 LSB, so that sample's ratio lies near a code edge. Where the spread comes from has
not been found.

## Why the runs grew

The extracted DAC and comparator bring about 1,800 wiring capacitors and 660 devices. In plain
ngspice, without signoff's `.spiceinit`, one conversion at tt took 48.9 s of analysis against
33.6 s with the schematic blocks, for about the same 11,000 time points: matrix loading rose from
21 to 28 s and factoring from 6.6 to 12 s. Under signoff's `.spiceinit` (ngbehavior=hsa) the same
deck takes 95 to 100 s. An offset search of one comparator sample takes about 22 CPU-seconds at
ss_cold, 3.5 s of it to read the netlist and find the operating point and about 4.5 s for each
transient. Mismatch samples take as long as nominal runs.

## Attempts

1. The offset search of comparator_offset starts within ±0.25 mV and bisects four times, to the
   same 16 uV as the six steps within ±1 mV before, and widens only for a sample beyond 0.25 mV
   (`doc/notes/comparator-offset-bench.md`). It saves a third of its transients.
2. The model's own offset search takes the first sample of each mode within ±0.25 mV in five steps
   and every later one within ±0.125 mV of that first offset in four, widening past an edge that
   no step moved. On three samples at tt it agreed with the earlier search within 10 uV.
3. The pnp fault is aimed at the model's own row dveb_design at tt, so it reruns one model of
   about 10 CPU-minutes instead of three.

## What is left

At the costs measured one run at a time the locked rows alone would come to about 160
CPU-minutes, more than CI measured for the whole configuration, so those figures are high by a
third or so: twelve conversions
(about 24), 160 offset searches (about 59), the model at three corners (about 30), nine agreement
points (about 17), the power bench (about 20), 40 headroom samples (about 6) and the short benches.
The project's own rows, the faults and the three block configurations add about 60 more. Meeting
150 needs each whole-macro run to cost less, not fewer rows: the next candidates are fewer
wiring capacitors in the comparator (dropping the 442 under 0.05 fF saved 15 % of a search, but
moved that sample's offset by 27 uV, so it is not done), and an offset search that starts from the
comparator's systematic offset at each corner.
