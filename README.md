# ragtempsense

ragtempsense is a temperature-to-digital macro for SKY130 (sky130A, 1.8 V devices, one supply
from 1.62 to 1.98 V), made for hotspot monitors on processor and accelerator dies. Two substrate
pnp_05v5 junctions carry equal PTAT currents, one emitter against eight, so that
ΔV_EB = V_EB1 − V_EB2 = (kT/q)·ln 8. A single-ended SAR conversion divides ΔV_EB by V_EB2 itself
and returns a 10-bit code

    code = 6144 · ΔV_EB / V_EB2

with no bandgap anywhere. The input capacitor C_in, six times the DAC's full-scale capacitance,
samples V_EB1 and then switches its bottom plate to the unbuffered V_EB2 node. Its charge
C_in·ΔV_EB is balanced by DAC bits driven from the buffered V_EB2, so the buffer's offset reaches
only the denominator, where the one-point trim at 35 C absorbs it. A Python back end applies that
trim and returns temperature.

```
           VEB1 ------------------------------+
 +--------------+                      +------v--------+  TOP   +--------------+  DEC  +--------------+
 | core         |  VEB2 (unbuffered) ->| dac           |------->| comparator   |------>| control (SV) |--> CODE[9:0], DONE
 | PTAT gen,    |--------+------------>| C_in = 6 C_DAC|  VCM   | 2 OOS stages |       | 14-cycle SAR |<-- CLK, START, MODE
 | mirror, pnps |        |      VREF ->| split 5+5 MIM |<-------| StrongARM    |       |              |
 +--+--------+--+        |       ^     +-------^-------+        +------^-------+       +------+-------+
    | IBUF   | IBCMP     v       |             | SAMPLE, TOPRST, B[9:0]|                      |
    |        |      +----------+ |             +-----------------------+----------------------+
    +--------|----->| buffer   |-+                      AZ1, AZ2, LATCH, LP (to comparator and buffer)
             +----->| Miller   |
        (to comp.)  +----------+
```

## Results

Every figure below comes from the CI run named under the table. Every transistor bench simulates
the drawn core from its extracted netlist (Magic, capacitance only), while the buffer, DAC,
comparator and kit cells are still simulated from their SPICE netlists, which `signoff` reports as
"met on the schematic". The datasheet, `doc/datasheet.md`, gives the same run's results by corner
and mode, with plots.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| code_typical: code against 6144·ΔV_EB/V_EB2 of the same run | ±4 LSB | −0.21 LSB | tt, 0 C, low-power | extracted core, other blocks schematic | met |
| code_corners: the same at every corner, fast mode | ±4 LSB | −0.64 LSB | ff_hot, 0 C | extracted core, other blocks schematic | met |
| inaccuracy: 3σ after one trim at 35 C, 0 to 100 C, fast mode | 2.5 C | 1.32 C | ff_hot, 100 C | model | met, and the 1.5 C stretch row too |
| model_agreement: model code against the transistor code | ±3 LSB | 1 LSB | tt, ss_cold and ff_hot, 50 C | model against transistors | met |
| comparator_offset: 3σ of 40 samples, after auto-zero | ±0.6 mV | −0.066 mV | ss_cold, fast | extracted core, other blocks schematic | met |
| preamp_noise: input-referred, estimated from .noise | 40 uV | 27.6 uV | ff_hot | extracted core, other blocks schematic | met |
| saturation_margin: least VDS − VDSAT, 40 samples | ≥ 50 mV | 94.0 mV | ss_cold | extracted core, other blocks schematic | met |
| startup: bias settling after a 10 us ramp | 20 us | 4.6 us | ss_cold | extracted core | met |
| buffer_phase_margin: with the DAC, the comparator and the core's pnp node | ≥ 55° | 66.5° | tt, low-power | extracted core, other blocks schematic | met |
| power_fast | 200 uW | 81.4 uW | tt | extracted core, routed control, other blocks schematic | met |
| power_lowpower | 100 uW | 35.5 uW | tt | extracted core, routed control, other blocks schematic | met, and the 60 uW stretch row too |
| logic_icarus, logic_verilator, logic_reset | 0 | 0, 0, 0 | | RTL | met |
| flow_setup_slack, flow_hold_slack | ≥ 0 ns | 47.63 ns, 0.186 ns | slow and fast Liberty, 5 % derate | routed control | met |
| flow_violations: routing DRC and antenna | 0 | 0 | | routed control | met |
| core_startup: the drawn core alone | 20 us | 4.6 us | ss_cold | extracted core | met |

The model also prints `model.inaccuracy_lowpower_c`, each chip read in low-power mode with its
fast-mode trim: 1.23 C at tt, 1.12 C at ss_cold and 1.31 C at ff_hot.

The figures come from `make test` inside `.ci/run` on a clean clone of commit baa18ab, with
`shared/` beside it and an empty HOME, on 8 cores. `signoff run signoff/ragtempsense.toml` took
7,069 CPU-seconds (1,752 s of wall time) and ended SIGNOFF PASS. `signoff run
signoff/ragtempsense_core.toml` took 26 CPU-seconds and ended SIGNOFF PASS (DRC, LVS, pex,
core_startup, and both of its faults caught). The whole of CI therefore takes about 118
CPU-minutes, against a budget of 150. The planted faults were all caught: the start-up branch
disconnected by startup (and by core_startup in the core's configuration), CODE loaded with the
trial B0 by logic_icarus (1,139 failed checks), the pnp array wired one against seven by
inaccuracy (3.54 to 3.83 C), and three Q2 emitters off VEB2 in the drawing by lvs. The least and
greatest figure of every row are in `build/signoff/ragtempsense/spec/table.md` after a run.

One run named in the design review has not been made: a whole-circuit conversion after the supply
ramp at ss_cold. It stands in `signoff/pending`.

At the typical corner in fast mode, the same run converts as follows.

| Temperature | ΔV_EB | Code | 6144·ΔV_EB/V_EB2 |
|---|---|---|---|
| 0 C | 49.52 mV | 437 | 437.18 |
| 50 C | 58.64 mV | 603 | 602.93 |
| 100 C | 67.80 mV | 840 | 840.06 |

The kit's pnp model gives ΔV_EB about 1.3 % above (kT/q)·ln 8, with ideal equal currents too, so
the back end takes its curve from transistor runs and not from the textbook expression.

## Drawn core

The PTAT generator and sensor core, `ragtempsense_core`, is drawn by `layout/ragtempsense_core.py`
with klayout.db, checked in Magic (DRC, extraction of capacitance) and netgen (LVS), and simulated
from its extracted netlist in every bench. The buffer, DAC and comparator are still schematics.

| Group | Drawn as |
|---|---|
| pnp array | the kit's pnp_05v5_W3p40L3p40 cell in a 5 by 5 array, Q1 in the centre, the eight Q2 around it, sixteen dummies outside, collector rings merged into one p+ grid and ring |
| Sensor mirror | 19 equal fingers of 20/20 (reference 3, each pnp source 8) in a 5 by 4 common-centroid array inside a ring of dummy fingers |
| Loop mirror | XP1, XP2, XP5 and XP6 as two fingers of 10/20 each, common-centroid in two rows with end dummies |
| NMOS pair | XN1 in the centre of the eight XN2 units, 3 by 3, a dummy finger at each row end |
| Resistor | four res_high_po segments side by side with a dummy strip at each end |
| Rings | an n+ ring and n+ rungs around and through the PMOS n-well, p+ rings around the NMOS group and the pnp array |

Every dummy has its terminals on its own rail. The ports and the net `ptat` are labelled on metal in
the top cell. The core measures 150.6 by 220.5 um, 33,188 um² (0.033 mm², against a goal of
0.05 mm²), from `signoff run signoff/ragtempsense_core.toml` in the CI run of commit baa18ab
named under Results. The picture
`doc/ragtempsense_core.png` is made from the GDS by `layout/plot_core.py` (`make plot`).

![ragtempsense_core](doc/ragtempsense_core.png)

## Tools

You need these on PATH: ngspice 45 with XSPICE and the Icarus co-simulation library (ivlng),
Icarus Verilog, Verilator 5, Yosys with read_slang, OpenROAD with the OpenROAD-flow-scripts flow
in `FLOW_HOME`, Magic and netgen, Python 3 with the packages in `requirements.txt` (KLayout's
Python module draws the core, matplotlib draws the datasheet plots), and the sky130A PDK under
`PDK_ROOT`. The project also needs the sign-off command `signoff`, which judges every row of the
specification against the benches. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

These commands do all the set-up:

| Command | What it does |
|---|---|
| `make all` | Builds the control for co-simulation, takes it through the OpenROAD flow, writes the routed control as kit-cell transistors, and draws the core |
| `make sim` | Converts once at the typical corner at 0, 35, 50 and 100 C, prints each code beside 6144·ΔV_EB/V_EB2 of the same run, and reads every code back through the back end trimmed at 35 C |
| `make logic` | Runs the control's testbench in Icarus and Verilator and its power-up test in Icarus |
| `make flow` | Takes the control through the stock OpenROAD flow on sky130hd into `build/flow` (part of `make all`) |
| `make gds` | Draws the core into `build/gds/ragtempsense_core.gds` (part of `make all`) |
| `make plot`, `make plot_control` | Redraw the pictures of the drawn core and of the routed control in `doc/` |
| `make plots` | Redraws the datasheet's plots from the last `signoff run` in `build/signoff/ragtempsense` |
| `make test` | Runs the pytest cases in `tests/`, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | Builds the control, then runs each block's shortest bench at the crossings of the supply, temperature and process ranges, outside CI (results in `doc/crossings.md`) |

`make test` is the test command that CI runs (`.ci/run` installs what it needs first).

## Back end

The back end, `ragtempsense.backend`, is what the host runs. You install it with `pip install .`
from the project's root. `doc/datasheet.md` shows how to trim a chip at 35 C and read
temperature from its codes.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | Conversion clock, 1 MHz in fast mode, 100 kHz in low-power mode |
| START | input | Conversions repeat while START is high. START seen low returns the control to idle |
| MODE | input | 0 is fast mode, 1 is low-power mode (buffer and comparator at quarter bias) |
| CODE[9:0] | output | Result of the last conversion, valid while DONE is high |
| DONE | output | High from the falling edge of the last cycle of a conversion to the next rising edge |

A conversion takes 14 clock cycles: three to sample and auto-zero, ten to decide and one to reset.
The bias generator and sensor core keep their currents in both modes, so one trim serves both.

## Host rules

- Hold START low while VDD ramps and for at least 20 us after VDD reaches 1.62 V, so that the bias
  has settled before the first conversion.
- Change MODE or the clock frequency only while START is low, and hold START low for at least three
  rising clock edges around such a change. A shorter low pulse may not be seen by the START
  synchroniser, and the conversion in progress then runs with the old bias. The control also takes
  MODE at every return to sampling, so the bias follows MODE from the next conversion on.
- Read CODE while DONE is high. The control has no reset pin. After power-up, or whenever START
  falls, three rising clock edges with START low bring every output to a known value and clear CODE
  to 0, which the back end refuses as out of range (300 to 960).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per analog block, and the two levels above them (`ragtempsense_analog`, `ragtempsense`) |
| `rtl/` | The conversion control in SystemVerilog, and in `rtl/tb/` its testbench and power-up test |
| `flow/` | The OpenROAD flow script, its settings and the control's timing constraints |
| `synth/` | The Yosys script that maps the control to sky130_fd_sc_hd without the flow |
| `layout/` | The klayout.db script that draws the core, and the scripts that picture the core and the routed control |
| `benches/` | ngspice testbenches, one per deck bench of the sign-off configuration |
| `ragtempsense/` | Python: the back end and the model, the command benches (model, agreement, headroom, logic, flow report), the gate-level netlist writer, the SPICE reader and the datasheet plots |
| `signoff/` | Sign-off configurations, the locked limits and the pending list, and in `signoff/crossings/` the configuration of the crossings run, which CI does not run |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design notes, the crossings record and the pictures |
