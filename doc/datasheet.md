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
