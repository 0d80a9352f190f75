# Crossings run

The sign-off corners pair slow transistors with high resistors and capacitors at low supply and
cold (ss_cold), and fast transistors with low resistors and capacitors at high supply and hot
(ff_hot). The supply and temperature ranges also allow the other pairings. Before the corners are
closed, each block's shortest bench is run once at four of these crossings, outside CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Defined in |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | 0 C | high | the locked limits |
| ss_passives_low | ss | 1.62 V | 0 C | low | the crossings configuration |
| ff_hot at 1.62 V | ff | 1.62 V | 100 C | low | the locked limits, with `--at vdd=1.62` |
| ff_passives_high | ff | 1.98 V | 100 C | high | the crossings configuration |

## Running it

You start the run with `make crossings`. It builds the control first (`make all`) and then calls
`signoff sim` on `signoff/crossings/ragtempsense_crossings.toml` with at most three cores. That
configuration includes `signoff/ragtempsense.toml`, so it has the same benches, rows and corners,
and adds the two corners with the other resistor and capacitor corner. It sits in a sub-folder
because `make test` runs every configuration in `signoff/`. The target goes on after a run that
misses a row and exits non-zero at the end, so that one call records every crossing.

At every crossing the target runs these benches:

| Bench | Block | Conditions |
|---|---|---|
| startup | core | nominal |
| buffer_loop | buffer | fast and low-power mode |
| noise | comparator | nominal |
| comparator_offset | comparator | 3 fixed-seed samples in each mode, not the row's 40 |
| headroom | every mirror and cascode | 3 fixed-seed samples, at the three 1.62 V crossings only |
| conversion | dac and whole macro | fast mode, at 0 C and at 100 C |

Results go to `build/crossings/CROSSING/blocks` and `build/crossings/CROSSING/conversion`, each
with its `spec/table.md` and `spec/values.csv`.

## Results

The figures below come from `make crossings` at commit d8bf1ed on 2026-12-23, on the schematic
netlists (the core is not drawn yet). The run took 5 min 19 s on three cores, 13 CPU-minutes.
Every row was met at every crossing, so no case was added to `signoff/pending`.

The comparator offset is the mean ± 3σ of only three samples, which is a rough check of the
search at the crossing and not the row's 40-sample figure. The value given is the end of that span
farthest from zero, in fast and then low-power mode. The headroom value is the least of its
samples. The conversion figure is the code against 6144·ΔV_EB/V_EB2 of the same run.

### ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high)

| Bench | Figure | Value | Limit | Met |
|---|---|---|---|---|
| startup | settle_us | 12.4 us | at most 20 us | yes |
| buffer_loop | phase_margin_deg, fast and low-power | 69.1 and 68.4 deg | at least 55 deg | yes |
| noise | input_noise_uv | 20.8 uV | at most 40 uV | yes |
| comparator_offset | offset_mv, fast and low-power | −0.120 and +0.084 mV | ±0.6 mV | yes |
| headroom | margin_mv | 102.6 mV | at least 50 mV | yes |
| conversion | code_error_lsb at 0 and 100 C (codes 437 and 838) | +0.34 and +0.04 LSB | ±4 LSB | yes |

### ss_passives_low (ss, 1.62 V, 0 C, resistors and capacitors low)

| Bench | Figure | Value | Limit | Met |
|---|---|---|---|---|
| startup | settle_us | 9.6 us | at most 20 us | yes |
| buffer_loop | phase_margin_deg, fast and low-power | 67.3 and 64.7 deg | at least 55 deg | yes |
| noise | input_noise_uv | 23.7 uV | at most 40 uV | yes |
| comparator_offset | offset_mv, fast and low-power | +0.105 and −0.095 mV | ±0.6 mV | yes |
| headroom | margin_mv | 52.3 mV | at least 50 mV | yes, 2.3 mV to spare |
| conversion | code_error_lsb at 0 and 100 C (codes 437 and 839) | +0.16 and −0.49 LSB | ±4 LSB | yes |

### ff_hot at 1.62 V (ff, 1.62 V, 100 C, resistors and capacitors low)

| Bench | Figure | Value | Limit | Met |
|---|---|---|---|---|
| startup | settle_us | 7.5 us | at most 20 us | yes |
| buffer_loop | phase_margin_deg, fast and low-power | 63.8 and 66.5 deg | at least 55 deg | yes |
| noise | input_noise_uv | 28.0 uV | at most 40 uV | yes |
| comparator_offset | offset_mv, fast and low-power | −0.119 and −0.119 mV | ±0.6 mV | yes |
| headroom | margin_mv | 62.8 mV | at least 50 mV | yes |
| conversion | code_error_lsb at 0 and 100 C (codes 437 and 842) | −0.65 and +0.01 LSB | ±4 LSB | yes |

### ff_passives_high (ff, 1.98 V, 100 C, resistors and capacitors high)

| Bench | Figure | Value | Limit | Met |
|---|---|---|---|---|
| startup | settle_us | 9.8 us | at most 20 us | yes |
| buffer_loop | phase_margin_deg, fast and low-power | 65.6 and 70.8 deg | at least 55 deg | yes |
| noise | input_noise_uv | 24.1 uV | at most 40 uV | yes |
| comparator_offset | offset_mv, fast and low-power | −0.104 and −0.089 mV | ±0.6 mV | yes |
| conversion | code_error_lsb at 0 and 100 C (codes 437 and 841) | −0.30 and +0.59 LSB | ±4 LSB | yes |

The PTAT current read by the benches at the crossing's own temperature was 0.82 uA at ss_cold,
1.11 uA at ss_passives_low, 1.37 uA at ff_hot at 1.62 V and 1.01 uA at ff_passives_high, inside
the 0.5 to 2 uA window at all four.

## Headroom with low resistors

The least saturation margin falls from 102.6 mV at ss_cold to 52.3 mV at ss_passives_low, and
every sample places it at the core's NMOS cascode XNC2, whose drain is the loop's PMOS gate
line (pgate). In sample 1 of both runs its VDS falls from 149 to 101 mV while its VDSAT stays near 48 mV. The
low resistor corner raises I_P from 0.82 to 1.11 uA, and the likely cause is the larger gate
voltage that the long PMOS diode then needs, which pulls pgate down within the same 1.62 V.

Because three samples say little about the tail, the headroom bench was also run once with the
row's 40 samples at this crossing (`signoff sim signoff/crossings/ragtempsense_crossings.toml -j 3
headroom --samples 40 --corner ss_passives_low --out build/crossings/ss_passives_low/headroom40`,
at the same commit). The least margin was 50.7 mV (sample 20), with a mean of 57.3 mV and σ of
3.1 mV, all at XNC2. The row is met, but with less than 1 mV to spare, and the drawn core must
keep this margin. This 40-sample run is not part of `make crossings`.

## Not run

These parts were left out of the crossings run:
- the power bench, which is stated at typical only
- the comparator offset with its full 40 samples
- headroom at ff_passives_high, which is at 1.98 V
- fast process at 1.62 V and 100 C with high resistors and capacitors
- the conversion in low-power mode and at 50 C
- the extracted core in this first run, because the core was drawn later (see below)

## Drawn core

Once the core was drawn, `signoff/ragtempsense.toml` named its layout, so the same `make crossings`
simulates the extracted core, with the buffer, DAC and comparator still as schematics. The run at
commit a57da76 on 2026-12-23 took about 8 minutes on three cores, and every row was met at every
crossing. The buffer_loop figures differ from the first run also because that bench now carries
the comparator on TOP.

| Bench | Figure | ss_cold | ss_passives_low | ff_hot at 1.62 V | ff_passives_high |
|---|---|---|---|---|---|
| startup | settle_us | 4.6 us | 7.2 us | 3.6 us | 7.9 us |
| buffer_loop | phase_margin_deg, fast and low-power | 72.8 and 68.8 deg | 71.1 and 65.1 deg | 68.5 and 67.1 deg | 70.2 and 71.3 deg |
| noise | input_noise_uv | 20.8 uV | 23.7 uV | 28.0 uV | 24.1 uV |
| comparator_offset | largest 3σ end, fast and low-power | −0.037 and −0.037 mV | −0.059 and −0.037 mV | −0.028 and −0.044 mV | −0.036 and −0.029 mV |
| headroom | margin_mv, least of 3 samples | 111.9 mV | 63.2 mV | 59.3 mV | not run (1.98 V) |
| conversion | code_error_lsb at 0 and 100 C | −0.64 and +0.10 LSB | +0.18 and −0.43 LSB | −0.67 and −0.06 LSB | −0.32 and −0.46 LSB |

The headroom at ss_passives_low, which had only 0.7 mV to spare on the schematic, was run again
with the row's 40 samples on the extracted core (`signoff sim
signoff/crossings/ragtempsense_crossings.toml headroom --corner ss_passives_low -j 6`, outside
`make crossings`). The least margin is 57.1 mV (sample 12), from 57.1 to 70.5 mV over the 40
samples, and it sits on a finger of the NMOS cascode XNC2 in every sample.


## Kick capacitor, swap switches and the first conversion after the ramp

The start-up kick was later set by a drawn capacitor (XCK, `kick` to VDD), and the mirror swap
switches were added. The start-up bench now judges settling on ΔV_EB within 20 uV and V_EB2
within 0.5 mV. It was run again on the extracted core at every crossing, at commit 128da84,
with `signoff sim signoff/crossings/ragtempsense_crossings.toml startup --corner CROSSING`
(`--at vdd=1.62` for ff_hot). The other benches were not run again, because the change does not
touch the buffer, the DAC, the comparator or the NMOS cascode that sets the least headroom.

| Crossing | settle_us at the crossing's temperature | settle_us at 100 C |
|---|---|---|
| ss_cold | 13.3 us | 12.9 us |
| ss_passives_low | 10.5 us | 9.9 us |
| ff_hot at 1.62 V | 9.6 us | 9.6 us |
| ff_passives_high | 11.7 us | 11.7 us |

The whole circuit then converted once after the supply ramp at ss_cold, with START held low for
the host's 20 us after the 10 us ramp (bench `ramp_conversion`, in the crossings configuration
only). The first conversion is compared with 6144·ΔV_EB/V_EB2 taken from the third conversion of
the same run, 28 us later, when the bias has settled. The run was made at commit 128da84 with
`signoff sim signoff/crossings/ragtempsense_crossings.toml ramp_conversion --corner ss_cold
--at temp=0,100`, on the extracted core.

| Temperature | First code | Settled 6144·ΔV_EB/V_EB2 | Error | First ΔV_EB above the third's |
|---|---|---|---|---|
| 0 C | 437 | 436.63 | +0.37 LSB | 26.5 uV |
| 100 C | 838 | 837.87 | +0.13 LSB | 32.6 uV |

Both are inside ±4 LSB. The first conversion samples a ΔV_EB about 30 uV (0.3 LSB) larger than
the third, which is most of the error. Part of that difference may not be start-up at all. The
third conversion samples V_EB1 3 us after C_in returns from V_EB2, while the first finds C_in on
V_EB1 since power-up, and this run does not separate the two causes. `make crossings` now
includes this run.
