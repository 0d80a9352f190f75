# CPU ledger

CI must finish within 150 CPU-minutes, so that it takes about 75 minutes on a 2-core machine
against CI's limit of 120. `.ci/run` prints the CPU time of `make test` as a whole, and the
Makefile prints it for each `signoff run`. This page keeps the measured figures.

## Whole runs

| Run | `signoff run signoff/ragtempsense.toml` | Core configuration | `make test` |
|---|---|---|---|
| First release, commit baa18ab | 117.8 CPU-min (134 in a second run of the same code) | 0.4 CPU-min | not printed |
| Commit 128da84 (two faults voided, see `doc/notes/fault-runs.md`) | 94.2 CPU-min | not run | 95.4 CPU-min |
| Commit b48f408 | 105.7 CPU-min (1,495 s of wall time on 8 cores) | 0.45 CPU-min | 107.5 CPU-min |
| Commit 6076a76, every block drawn (stopped on a saturation fault, see `doc/notes/headroom-orientation.md`) | 201.0 CPU-min (2,508 s) | not run | not reached |
| Commit a008187, every block drawn | 141.4 CPU-min (1,707 s) | 0.54 CPU-min | 157.0 CPU-min |
| Commit dc890c7, the same code | 153.8 CPU-min (1,934 s) | 0.53 CPU-min | 172.1 CPU-min |
| Commit 42a4fdd, the same circuits and benches | 157.6 CPU-min (1,916 s) | 0.50 CPU-min | 175.6 CPU-min |
| Commit ac47f89, the same circuits and benches, on a machine (Xeon at 2.0 GHz, 8 cores) where the core's configuration alone, with nothing else running, took 66 CPU-s against 30 to 32 before | 385.0 CPU-min (4,670 s) | 1.06 CPU-min | 425.1 CPU-min |
| Commit f96e205, the same circuits and benches, on the same machine as ac47f89 | 432.2 CPU-min (5,018 s) | 1.25 CPU-min | 479.4 CPU-min |

## By bench

The table splits the macro run of commit 128da84 by bench. signoff prints no CPU time per bench,
so each figure is the sum over the bench's run folders of the time from the folder's first file to
its last, which is close to the CPU time of a one-thread run. These add up to 81.5 of the 94.2
CPU-minutes that the run took, and the planted faults take most of the rest.

| Bench | Runs | CPU-minutes | At the first release |
|---|---|---|---|
| comparator_offset | 160 | 28.5 | 53 |
| model | 3 | 14.9 | about 12 |
| power | 2 | 12.1 | 19 |
| conversion | 17 | 11.4 | about 7 (12 runs) |
| agreement | 9 | 8.4 | not measured |
| headroom | 40 | 3.0 | not measured |
| buffer_loop | 6 | 1.5 | not measured |
| dem | 1 | 1.2 | new |
| logic, noise, startup, flow | 9 | 0.4 | not measured |

The offset search bisected within ±1 mV in six transients, against twelve within ±5 mV,
which halved its cost. It now starts within ±0.25 mV and takes four transients for a sample
inside that span, widening to ±1 mV only for a sample beyond it. The power bench measures the first conversion after START, which ends
the run at 18.6 clock periods instead of 32.6. The agreement's nominal chip takes its comparator
offset from one search without mismatch rather than ten mismatch samples, which would have cost
about 9 more CPU-minutes over its nine points. The five mismatch conversions (row
conversion_mismatch) add about 3.5 CPU-minutes to the conversion bench, and DEM's proof costs one
whole-macro run of three conversions and 32 short core runs.

## Block configurations

At commit a008187 the four block configurations took 13.6 CPU-minutes together: the DAC's 9.2
(six whole-macro conversions for dac_code, and the weight command), the buffer's 3.3 (six loop
runs), the comparator's 0.6 (three noise runs) and the core's 0.5. Each of them runs DRC, LVS and
extraction of every cell that its bench holds, which takes under a minute.

The two whole runs of the macro's configuration with every block drawn differ by 60 CPU-minutes
for the same benches. The first ran while other simulations shared the machine, so its CPU time
is the less trustworthy. Both are above the 106 CPU-minutes with only the core drawn, and
`make test` stays above its 150 CPU-minutes (`doc/notes/ci-cpu.md`).

## Faults

Each planted fault reruns only its row, at that row's corners. The pnp fault reruns the model at
tt alone, about 10 CPU-minutes with the blocks drawn, which makes it the most expensive; it reran
three corners before it was aimed at the row dveb_design. At commit a008187 the four faults of the
macro's configuration took 424 s of wall time. The DEM fault reruns one
dem bench, the start-up fault three start-up runs and the logic fault one logic bench.
