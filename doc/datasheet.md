# ragtempsense datasheet

ragtempsense is a temperature sensor macro for SKY130 that needs no voltage reference. Two
substrate pnp_05v5 junctions carry equal PTAT currents, one emitter against eight, and a 10-bit
SAR conversion divides their difference ΔV_EB by V_EB2 itself:

    code = 6144 · ΔV_EB / V_EB2

The code runs from about 437 at 0 C to about 840 at 100 C. You store one trim number per chip,
taken at 35 C, and the Python back end `ragtempsense.backend` turns every later code into a
temperature. The same trim serves both modes, because the bias generator and the sensor core keep
their currents in low-power mode and only the buffer and the comparator drop to quarter bias.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | Conversion clock, 1 MHz in fast mode, 100 kHz in low-power mode |
| START | input | Conversions repeat while START is high; START low returns the control to idle |
| MODE | input | 0 selects fast mode, 1 selects low-power mode |
| CODE[9:0] | output | Result of the last conversion, valid while DONE is high |
| DONE | output | High from the falling edge of the last cycle of a conversion to the next rising edge |

CLK, START and MODE are ordinary 1.8 V logic inputs. START passes two synchronising flip-flops,
so it may change at any time.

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
- Change MODE or the clock frequency only while START is low, and hold START low for at least
  three rising clock edges around such a change.
- Pass every code to the back end, which refuses codes outside 300 to 960 with an error. After
  START has been low for three rising edges, CODE reads 0, which the back end refuses.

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

`temperature` accepts one code or an array of codes. Codes outside 300 to 960, non-integer codes,
NaN and empty input raise `ValueError`. You install the back end with `pip install .` from the
project's root.

## Results

Every figure below comes from `signoff run signoff/ragtempsense.toml` inside `.ci/run`, run on a
clean clone of commit baa18ab with an empty HOME on 2026-12-23, which ended SIGNOFF PASS. The
transistor figures simulate the drawn core from its extracted netlist, while the buffer, DAC,
comparator and kit cells are simulated from their SPICE netlists. The inaccuracy comes from the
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
| tt, fast | 437 | 603 | 840 | −0.18 LSB |
| tt, low-power | 437 | 603 | 840 | −0.21 LSB |
| ss_cold, fast | 436 | 602 | 838 | −0.63 LSB |
| ff_hot, fast | 437 | 604 | 842 | −0.64 LSB |

ΔV_EB is 49.5 mV at 0 C, 58.6 mV at 50 C and 67.8 mV at 100 C at every corner. The model's
nominal chip gives the same code within 1 LSB at all nine points (row model_agreement).

![Code against temperature](datasheet_code.png)

### Inaccuracy after the trim

The model draws 1000 chips at each corner, with the core's own mismatch fitted over temperature,
the pnp's process spread, buffer and comparator offset, capacitor mismatch and the noise of each
conversion. Each chip is trimmed through the back end from sixteen noisy fast-mode conversions at
35 C, and read at every 5 C from 0 to 100 C. The figure is the largest |mean| + 3σ of the error
over that range. In low-power mode each chip keeps its fast-mode trim.

| Corner | Fast mode | Low-power mode | Worst point (fast mode) |
|---|---|---|---|
| tt | 1.15 C | 1.23 C | 100 C, mean +0.33 C, σ 0.27 C |
| ss_cold | 1.07 C | 1.12 C | 100 C, mean +0.26 C, σ 0.27 C |
| ff_hot | 1.32 C | 1.31 C | 100 C, mean +0.42 C, σ 0.30 C |

The limit is ±2.5 C (3σ), and the stretch goal of ±1.5 C is met too. The plot shows the mean and
the 3σ band against temperature, one colour a corner.

![Error after the trim at 35 C](datasheet_inaccuracy.png)

### Power and timing

Power is the supply's mean over one settled conversion at tt, with the control as routed kit-cell
transistors.

| Mode | Clock | Conversion time | Power | Energy per conversion |
|---|---|---|---|---|
| Fast | 1 MHz | 14 us | 81.4 uW | 1.14 nJ |
| Low-power | 100 kHz | 140 us | 35.5 uW | 4.97 nJ |

The bias settles 4.6 us after a 10 us supply ramp at ss_cold, so the 20 us that the host waits
after the ramp leaves a margin. The reference buffer keeps at least 66.5° of phase margin with the
DAC as its load, and the comparator's offset after auto-zero is at most 0.066 mV (3σ of 40
samples) with an input noise of at most 27.6 uV.

### Area

| Part | Area | Source |
|---|---|---|
| Drawn core (PTAT generator, mirror, pnp array) | 33,188 um² (150.6 by 220.5 um) | `signoff run signoff/ragtempsense_core.toml`, same CI run |
| Control, routed on sky130_fd_sc_hd | 3,989 um² die, 1,788 um² in 175 cells | `make flow` in the same CI run |
| Buffer, DAC and comparator | not drawn; 8,480 um² of MIM plates, 2,010 um² of poly resistors, about 840 um² of gates | sums over the SPICE netlists |

The macro has not been drawn as a whole. With the other blocks at three times their device area,
it comes to about 0.07 mm² (33,188 + 3,989 + 3 × 11,330 um²), an estimate and not a drawn figure.
