# ragtempsense datasheet

ragtempsense is a temperature sensor macro for SKY130 that needs no voltage reference. Two
substrate pnp_05v5 junctions carry equal PTAT currents, one emitter against eight, and a 10-bit
SAR conversion divides their difference ΔV_EB by V_EB2 itself:

    code = 6144 · ΔV_EB / V_EB2

The code runs from about 437 at 0 C to about 840 at 100 C. You store one trim number per chip,
taken at 35 C, and the Python back end `ragtempsense.backend` turns every later code into a
temperature. The same trim serves both modes, because the bias generator and the sensor core keep
their currents in low-power mode and only the buffer and the comparator drop to quarter bias.
A third mode, dynamic element matching (DEM), swaps the sensor mirror's two sources between
conversions, and you read its codes in pairs.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | Conversion clock, 1 MHz in fast mode, 100 kHz in low-power mode |
| START | input | Conversions repeat while START is high; START low returns the control to idle |
| MODE | input | 0 selects fast mode, 1 selects low-power mode |
| DEM | input | 1 swaps the sensor mirror's sources at every conversion, in either mode |
| CODE[9:0] | output | Result of the last conversion, valid while DONE is high |
| DONE | output | High from the falling edge of the last cycle of a conversion to the next rising edge |
| PHASE | output | The mirror state (SWAP) of the conversion behind CODE, loaded and cleared with CODE |

CLK, START, MODE and DEM are ordinary 1.8 V logic inputs. START passes two synchronising
flip-flops, so it may change at any time.

## Conversion

A conversion takes 14 clock cycles, 14 us in fast mode and 140 us in low-power mode. The first
three cycles sample V_EB1 on the input capacitor and auto-zero the comparator, the next ten decide
the bits from B9 down to B0, and the last loads CODE and returns to sampling. While START stays
high the conversions follow each other with no gap.

| Cycle | What happens |
|---|---|
| 0, 1 | V_EB1 is sampled, both preamplifier stages store their offsets |
| 2 | The top plate is released at the rising edge, stage 1 at the falling edge |
| 3 | Stage 2 is released and the input capacitor moves to V_EB2; B9 is tried and decided at the falling edge |
| 4 to 12 | One bit is tried in each cycle and decided at the falling edge |
| 13 | CODE is loaded at the rising edge, DONE rises at the falling edge |

You read CODE while DONE is high, or at any time until the next conversion ends, because CODE
changes only at cycle 13. A conversion aborted by START going low raises no DONE.

## Host rules

- Hold START low while VDD ramps and for at least 20 us after VDD reaches 1.62 V, so that the bias
  has settled before the first conversion.
- Change MODE, DEM or the clock frequency only while START is low, and hold START low for at
  least three rising clock edges around such a change.
- Ignore DONE until you have raised START for the first time after power-up. Until START's
  synchroniser holds a known value, DONE and LATCH can pulse.
- Pass every code to the back end, which refuses codes outside 300 to 960 with an error. After
  START has been low for three rising edges, CODE and PHASE read 0, and the back end refuses that
  code.

## Trim and temperature

The trim is one number, the V_EB2 offset δ in volts that makes the back end's fixed ratio curve
exact at 35 C. Take it once per chip with the die at a known 35 C, from the mean of 16 conversions
in fast mode, and store it in the host.

```python
from ragtempsense import backend

# once, at 35 C: sixteen fast-mode codes
delta = backend.trim(codes_at_35c)

# every later reading, in either mode
celsius = backend.temperature(code, delta)
```

A SAR code truncates, so the back end reads every code as code + ½. `temperature` accepts one
code or an array of codes. To average several conversions of one chip into one reading, pass
them to `backend.temperature_mean(codes, delta)`. Codes outside 300 to 960, non-integer codes,
NaN and empty input raise `ValueError`, and so do a trim beyond ±20 mV and a result outside −55
to 125 C. A chip whose trim falls beyond ±20 mV is broken (one pnp unit off its net needs about
40 mV). You install the back end with `pip install .` from the project's root.

## DEM mode

The sensor mirror's two 8-finger sources, A and B, feed the two pnp nodes. Their mismatch ε sets
I_Q1/I_Q2 = 1 + ε and adds (kT/q)·ε to ΔV_EB, about 50 uV (1σ). With DEM high, the control
toggles SWAP at every return to sampling, so conversions alternate between A on Q1 (PHASE 0) and
B on Q1 (PHASE 1). The mean of a pair cancels the mirror's term. Four PMOS switches above the
cascodes make the swap, so their on-resistance never reaches the pnp nodes, and the mirror has
three cycles to settle before sampling ends. The first conversion after START rises always has
PHASE 0, and a conversion without DEM runs in that same state.

A trim taken without DEM does not serve pair reads, nor the reverse. One 35 C session in DEM
mode gives both trims:

```python
from ragtempsense import backend

# once, at 35 C in DEM mode: at least 8 codes of each PHASE
delta_dem, delta_0 = backend.trim_pairs(codes_at_35c, phases_at_35c)

# every later pair, one code of each PHASE
celsius = backend.temperature_pair(code_a, code_b, delta_dem, phases=(phase_a, phase_b))

# conversions without DEM keep using delta_0
celsius = backend.temperature(code, delta_0)
```

`temperature_pair` reads (c0 + c1 + 1)/2 and refuses two codes of one phase.
`backend.temperature_pairs_mean(codes, phases, delta_dem)` reads the mean of several pairs.

## Results

Every figure below comes from `signoff run signoff/ragtempsense.toml` inside `.ci/run`, run on a
clean clone of commit a008187 with an empty HOME on 2026-12-24, which ended SIGNOFF PASS.
The transistor figures simulate the core, the buffer, the DAC and the comparator from their
extracted netlists, while the kit's buffer cells and the routed control are simulated from the
kit's SPICE netlists. The inaccuracy comes from the
Python model, whose parameters are block runs of the same corner. The plots are made from that
run by `make plots` (`ragtempsense/plots.py`).

| Corner | Process | VDD | Temperature of the corner runs |
|---|---|---|---|
| tt | typical | 1.8 V | 27 C, and each temperature of a sweep |
| ss_cold | slow, high R and C | 1.62 V | 0 C, and each temperature of a sweep |
| ff_hot | fast, low R and C | 1.98 V | 100 C, and each temperature of a sweep |

### Code against temperature

The whole macro converts twice at each point, with the control in co-simulation, and the second
conversion is read. Low-power mode was converted at tt only.

| Corner, mode | 0 C | 50 C | 100 C | Largest error against 6144·ΔV_EB/V_EB2 |
|---|---|---|---|---|
| tt, fast | 436 | 602 | 839 | −0.93 LSB |
| tt, low-power | 436 | 602 | 839 | −1.15 LSB |
| ss_cold, fast | 436 | 601 | 837 | −0.23 LSB |
| ff_hot, fast | 437 | 603 | 841 | −0.81 LSB |

ΔV_EB and V_EB2 are read where the conversion uses them: V_EB1 20 ns before TOPRST falls and
V_EB2 at the last LATCH rise. An average of the two over the conversion also holds the pnp
nodes' recovery from the input capacitor's switching, and gives a ratio that reads low.

ΔV_EB is 49.5 mV at 0 C, 58.6 mV at 50 C and 67.7 to 67.8 mV at 100 C at every corner. Every
code lies below 6144·ΔV_EB/V_EB2, mostly because the drawn comparator's offset after auto-zero
has a mean of −81 to −117 uV at TOP in fast mode. The model's nominal chip, converted against the
buffer's output with the comparator's own offset and the DAC's extracted weights, gives the same
code within 1 LSB at all nine points (row model_agreement). Five mismatch samples of the whole
macro at tt convert between −4.6 and +3.9 LSB from 6144·ΔV_EB/V_EB2, because the buffer's offset
sits in the denominator, and between −1.34 and −0.37 LSB from code + ½ = 6144·ΔV_EB/VREF, which
is the charge balance itself.

![Code against temperature](datasheet_code.png)

### Inaccuracy after the trim

The model draws 1000 chips at each corner. Their population is fitted to 30 mismatch samples of
the core (each at 0, 35 and 100 C and in both SWAP states) and 10 of the comparator (in both
modes), with the pnp's process spread, the buffer's offset, capacitor mismatch and the noise of
each conversion on top. Each chip is trimmed through the back end from sixteen noisy fast-mode
conversions at 35 C and read at every 5 C from 0 to 100 C. The figure is the largest
|mean| + 3σ of the error over that range. In low-power mode each chip keeps its fast-mode trim.
Another draw of the samples moves these figures by up to about 15 % (`doc/notes/model-runs.md`).

| Corner | Fast mode | Low-power mode | Worst point (fast mode) |
|---|---|---|---|
| tt | 0.81 C | 0.89 C | 100 C, mean +0.14 C, σ 0.23 C |
| ss_cold | 0.74 C | 0.86 C | 0 C, mean +0.04 C, σ 0.23 C |
| ff_hot | 1.00 C | 1.09 C | 100 C, mean +0.25 C, σ 0.25 C |

The limit is ±2.5 C (3σ), and the stretch goal of ±1.5 C is met too. The plot shows the mean and
the 3σ band against temperature, one colour a corner.

![Error after the trim at 35 C](datasheet_inaccuracy.png)

### Kinds of reading

Noise and quantisation of a single conversion are the largest part of the error, so averaging
pays more than DEM. A pair in DEM mode is one conversion of each phase.

| Reading | Time in fast mode | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| One conversion | 14 us | 0.81 C | 0.74 C | 1.00 C |
| Mean of four conversions | 56 us | 0.72 C | 0.65 C | 0.88 C |
| One DEM pair, DEM trim | 28 us | 0.74 C | 0.67 C | 0.90 C |
| Mean of two DEM pairs, DEM trim | 56 us | 0.71 C | 0.63 C | 0.87 C |

Times are ten times longer in low-power mode. The mirror's own part of ΔV_EB, half the difference
between the two SWAP states at 35 C, has a σ of 47 to 50 uV over the core's samples at the three
corners. A whole-macro run at tt on a seed with a large mirror mismatch converts the two phases
10 LSB apart, against 10.3 LSB predicted from the core and buffer alone (row dem_swap).

### Error budget

The model draws the chips again with one source of error at a time, each on top of the noise and
quantisation that every reading carries, and gives |mean| + 3σ at 0 and 100 C at tt. The back
end's own curve is the error of a perfect nominal chip.

| Source | 0 C | 100 C | 0 C, DEM | 100 C, DEM |
|---|---|---|---|---|
| Noise and quantisation alone | 0.62 C | 0.59 C | 0.46 C | 0.50 C |
| Sensor mirror | 0.64 C | 0.62 C | 0.47 C | 0.50 C |
| Rest of the core (mostly the pnp pair) | 0.68 C | 0.72 C | 0.53 C | 0.69 C |
| pnp process spread | 0.64 C | 0.63 C | 0.49 C | 0.54 C |
| Buffer offset | 0.63 C | 0.60 C | 0.46 C | 0.52 C |
| Comparator offset | 0.63 C | 0.64 C | 0.47 C | 0.51 C |
| Capacitors | 0.64 C | 0.62 C | 0.49 C | 0.51 C |
| Back end curve | 0.03 C | 0.16 C | 0.03 C | 0.16 C |

The rest of the core, whose σ beyond noise is 0.12 C at 100 C, is the next term to attack, and
DEM of the mirror does not reach it. The mirror adds 0.06 C of σ at 100 C without DEM and under
0.03 C with it. Every chip now carries a mean error of about +0.15 C at 100 C, which is the
nominal chip's own (the back end curve's row), against 0.04 C with only the core drawn. The drawn
comparator's mean offset and the DAC's extracted weights are what changed in the nominal chip.
Which of them moves the curve has not been separated, and the back end's constants have not been
refitted.

![Error budget at tt](datasheet_budget.png)

### Power and timing

Power is the supply's mean over the first conversion after START at tt, with the control as
routed kit-cell transistors, and it stands only when that conversion's code is within ±4 LSB of
6144·ΔV_EB/V_EB2 of the same run.

| Mode | Clock | Conversion time | Power | Energy per conversion |
|---|---|---|---|---|
| Fast | 1 MHz | 14 us | 80.9 uW | 1.13 nJ |
| Low-power | 100 kHz | 140 us | 35.4 uW | 4.95 nJ |

After a 10 us supply ramp, ΔV_EB is within 20 uV and V_EB2 within 0.5 mV of their final values
13.3 us later at ss_cold (12.9 us at ss_cold and 100 C), inside the 20 us that the host waits. The
first conversion after that wait at ss_cold is within 0.4 LSB of the settled code at 0 and
100 C (`doc/crossings.md`, a run made before the DAC, comparator and buffer were drawn). The
drawn reference buffer keeps at least 63.2° of phase margin with the DAC as its load, and the
drawn comparator's offset after auto-zero is at most 0.204 mV (the mean plus or minus 3σ of 40
samples) with an input noise of at most 21.9 uV.

### Area

Each area is the drawn cell's bounding box, as `signoff` reports it in the same CI run.

| Part | Size | Area |
|---|---|---|
| Core (PTAT generator, mirror and swap switches, pnp array) | 150.4 by 223.5 um | 33,640 um² |
| DAC | 118.2 by 106.8 um | 12,625 um² |
| Comparator | 118.5 by 128.3 um | 15,209 um² |
| Reference buffer | 48.3 by 44.2 um | 2,136 um² |
| Control, routed on sky130_fd_sc_hd | | 4,273 um² die, 1,901 um² in 190 cells |

The DAC, comparator and buffer together take 29,970 um², against a goal of 30,000 um², and the
four analog blocks 63,610 um². The macro has not been assembled yet. Its blocks and control add
up to 67,883 um², or 0.068 mm², before straps, shields and channels.
