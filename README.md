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
trim and returns temperature. A DEM mode swaps the sensor mirror's two sources between
conversions, and the back end reads its codes in pairs.

```
           VEB1 ------------------------------+
 +--------------+                      +------v--------+  TOP   +--------------+  DEC  +--------------+
 | core         |  VEB2 (unbuffered) ->| dac           |------->| comparator   |------>| control (SV) |--> CODE[9:0], DONE, PHASE
 | PTAT gen,    |--------+------------>| C_in = 6 C_DAC|  VCM   | 2 OOS stages |       | 14-cycle SAR |<-- CLK, START, MODE, DEM
 | mirror, pnps |        |      VREF ->| split 5+5 MIM |<-------| StrongARM    |       |              |
 +--+--------+--+        |       ^     +-------^-------+        +------^-------+       +------+-------+
    | IBUF   | IBCMP     v       |             | SAMPLE, TOPRST, B[9:0]|                      |
    |        |      +----------+ |             +-----------------------+----------------------+
    +--------|----->| buffer   |-+                      AZ1, AZ2, LATCH, LP (to comparator and buffer)
    ^        +----->| Miller   |                        SWAP (to the core's mirror switches)
    |   (to comp.)  +----------+
    +-- SWAP
```

## Results

Every figure below comes from the CI run named under the tables. Every transistor bench simulates
the core, the buffer, the DAC and the comparator from their extracted netlists (Magic,
capacitance only). The kit's buffer cells between the control and the analog blocks, and the
routed control in the power bench, are simulated from the kit's SPICE netlists, so `signoff`
reports the rows that hold them as "met on the schematic". Simulate the routed control as
kit-cell transistors (`build/synth/ragtempsense_control_gates.spice`) with `.option trtol=1`,
because at ngspice's default of 7 its flip-flops lose count while the DAC bits and LATCH switch.
The datasheet, `doc/datasheet.md`, gives the same run's results by corner and mode, with plots.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| code_typical: code against 6144·ΔV_EB/V_EB2 of the same run, with V_EB1 read 20 ns before TOPRST falls and V_EB2 at the last LATCH rise, where the conversion uses them (an average over the conversion also holds the pnp nodes' recovery from the input capacitor's switching, and gives a ratio that reads low) | ±4 LSB | −1.15 LSB | tt, 0 C, low-power | extracted blocks, kit buffers | met |
| code_corners: the same at every corner, fast mode | ±4 LSB | −0.93 LSB | tt, 0 C | extracted blocks, kit buffers | met |
| inaccuracy: 3σ after one trim at 35 C, 0 to 100 C, fast mode | 2.5 C | 1.00 C | ff_hot, 100 C | model | met, and the 1.5 C stretch row too |
| model_agreement: model code against the transistor code | ±3 LSB | 1 LSB | tt, 100 C | model against transistors | met |
| comparator_offset: 3σ of 40 samples, after auto-zero | ±0.6 mV | −0.204 mV | ff_hot, fast | extracted blocks, kit buffers | met |
| preamp_noise: input-referred, estimated from .noise | 40 uV | 21.9 uV | ff_hot | extracted blocks, kit buffers | met |
| saturation_margin: least VDS − VDSAT, 40 samples, both SWAP states | ≥ 50 mV | 98.5 mV | ss_cold | extracted blocks, kit buffers | met |
| startup: ΔV_EB within 20 uV and V_EB2 within 0.5 mV after a 10 us ramp | 20 us | 13.3 us | ss_cold | extracted core | met |
| buffer_phase_margin: with the DAC, the comparator and the core's pnp node | ≥ 55° | 63.2° | tt, low-power | extracted blocks, kit buffers | met |
| power_fast, with the code within ±4 LSB | 200 uW | 80.9 uW | tt | extracted blocks, routed control | met |
| power_lowpower, with the code within ±4 LSB | 100 uW | 35.4 uW | tt | extracted blocks, routed control | met, and the 60 uW stretch row too |
| logic_icarus, logic_verilator, logic_reset | 0 | 0, 0, 0 | | RTL | met |
| flow_setup_slack, flow_hold_slack | ≥ 0 ns | 47.90 ns, 0.168 ns | slow and fast Liberty, 5 % derate | routed control | met |
| flow_violations: routing DRC and antenna | 0 | 0 | | routed control | met |

Each drawn block has a configuration of its own, with its locked row on its extracted netlist
inside the circuit that its bench holds, DRC in KLayout and Magic, LVS in netgen, and a layout slip.

| Configuration | Row | Limit | Worst figure | Where | Slip caught by lvs |
|---|---|---|---|---|---|
| `ragtempsense_core` | core_startup: the drawn core alone | 20 us | 13.3 us | ss_cold | three Q2 emitters off VEB2 |
| `ragtempsense_dac` | dac_code: code at 0 and 100 C, fast mode | ±4 LSB | −1.55 LSB | ff_hot, 0 C | the bridge's link to the LSB array left out |
| `ragtempsense_comparator` | comparator_noise | 40 uV | 21.9 uV | ff_hot | the reset switch of in2n drawn onto in2p |
| `ragtempsense_buffer` | buffer_drawn_phase_margin, both modes | ≥ 55° | 63.2° | tt, low-power | XM4's drain landed on the DIO track |

The project adds rows of its own, unlocked, in `signoff/ragtempsense.toml` and
`signoff/ragtempsense_dac.toml`.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| conversion_mismatch: code + ½ against 6144·ΔV_EB/VREF, 5 mismatch samples | ±2 LSB | −1.34 LSB | tt | extracted blocks, kit buffers |
| startup_hot: start-up at 100 C | 20 us | 12.9 us | ss_cold | extracted core |
| dem_swap: the phases' code difference over the core's prediction | 0.7 to 1.3 | 0.97 | tt | extracted blocks, kit buffers |
| dveb_design: the nominal ΔV_EB at 35 C against the back end's curve | ±1 % | −0.008 % | tt | extracted core and buffer, for the model |
| mirror_swap: σ of the SWAP-odd part of ΔV_EB at 35 C | 30 to 110 uV | 47.3 to 49.6 uV | every corner | model from extracted core runs |
| inaccuracy_dem: DEM pairs with their DEM trim | 2.5 C | 0.90 C | ff_hot | model |
| inaccuracy_avg4: the mean of four conversions | 2.5 C | 0.88 C | ff_hot | model |
| inaccuracy_dem_avg2: the mean of two DEM pairs | 2.5 C | 0.87 C | ff_hot | model |
| logic_dem_icarus, logic_dem_verilator | 0 | 0, 0 | | RTL |
| logic_gates: the logic testbench on the routed netlist with the kit's cell models | 0 | 0 | | routed control |
| dac_weight: worst bit weight against binary | ±0.5 LSB | −0.27 LSB (bit 4) | ff_hot | extracted DAC, no simulation |
| dac_top_plate, dac_top_logic, dac_top_lsb, dac_top_bpin: couplings onto TOP | 0.2, 0.06, 0.1 and 5 fF | 0.088, 0.040, −0.027 and 0.042 fF | one extraction | extracted DAC, no simulation |

The five mismatch samples of the whole macro sit between −4.6 and +3.9 LSB from
6144·ΔV_EB/V_EB2, which is the buffer's offset in the denominator, and between −1.34 and
−0.37 LSB from 6144·ΔV_EB/VREF. The model also prints `model.inaccuracy_lowpower_c`, each chip
read in low-power mode with its fast-mode trim: 0.89 C at tt, 0.86 C at ss_cold and 1.09 C at
ff_hot, and its error budget (see the datasheet). With the comparator drawn, its offset after
auto-zero has a mean of −81 to −117 uV at TOP in fast mode, against a few microvolts on the
schematic, which the trim absorbs at 35 C. The worst points of the inaccuracy row now carry a mean
error of +0.14 C (tt) to +0.25 C (ff_hot) at 100 C, against +0.10 C at most with only the core
drawn.

The figures come from `make test` inside `.ci/run` on a clean clone of commit a008187, with
`shared/` beside it and an empty HOME, on 8 cores, which exited 0. Every configuration ended
SIGNOFF PASS: `signoff/ragtempsense.toml` in 8,485 CPU-seconds (1,707 s of wall time), and the
core's, the DAC's, the comparator's and the buffer's configurations in 32, 554, 36 and 197
CPU-seconds. `make test` as a whole took 157 CPU-minutes of user time, against a budget of 150
(`doc/cpu.md`). The planted faults were all caught:

| Fault | Caught by | Figure under the fault |
|---|---|---|
| startup_disconnected: the start-up injectors left out, schematic and drawing | startup, and core_startup in the core's configuration | 10⁶ us (no start-up) |
| code_takes_trial_b0: CODE loaded with the trial B0 | logic_icarus | 1,805 failed checks |
| swap_tied_low: the core's SWAP tied to VSS in the analog section | dem_swap | ratio 0 |
| pnp_one_against_seven: one Q2 unit wired as a dummy, schematic and drawing | dveb_design, the model's own row at tt | −6.42 % |
| pnp_emitters_unconnected, dac_bridge_unlinked, comparator_reset_switch_crossed, buffer_drain_on_dio: layout slips | lvs of each block's configuration | device or net counts that differ |

The least and greatest figure of every row are in `build/signoff/<configuration>/spec/table.md`
after a run. `signoff/pending` holds the macro's locked row, macro_code, which waits for the
assembled macro, and CI's CPU time, which is over its 150 CPU-minutes (`doc/notes/ci-cpu.md`).

At the typical corner in fast mode, the same run converts as follows.

| Temperature | ΔV_EB | Code | 6144·ΔV_EB/V_EB2 |
|---|---|---|---|
| 0 C | 49.49 mV | 436 | 436.93 |
| 50 C | 58.61 mV | 602 | 602.63 |
| 100 C | 67.77 mV | 839 | 839.66 |

The kit's pnp model gives ΔV_EB about 1.3 % above (kT/q)·ln 8, with ideal equal currents too, so
the back end takes its curve from transistor runs and not from the textbook expression.

## Layout

Every analog block is drawn by a short klayout.db script of its own, `layout/ragtempsense_<block>.py`,
which places its own devices over the layer table and contact rules of `layout/layers.py`. `make gds`
draws all four into `build/gds/`. Each block is checked in Magic (DRC, extraction of capacitance) and
netgen (LVS) by a configuration of its own, `signoff/ragtempsense_<block>.toml`, and every bench of
the macro simulates the four extracted netlists. `make plot` draws the pictures in `doc/` from the
GDS with `layout/plot_layout.py`.

![the core, DAC, comparator and buffer side by side](doc/ragtempsense_blocks.png)

The pictures of each block alone are `doc/ragtempsense_core.png`, `doc/ragtempsense_dac.png`,
`doc/ragtempsense_comparator.png` and `doc/ragtempsense_buffer.png`.

### Core

The PTAT generator and sensor core, `ragtempsense_core`, carries the matching that sets the
accuracy.

| Group | Drawn as |
|---|---|
| pnp array | the kit's pnp_05v5_W3p40L3p40 cell in a 5 by 5 array, Q1 in the centre, the eight Q2 around it, sixteen dummies outside, collector rings merged into one p+ grid and ring |
| Sensor mirror | 19 equal fingers of 20/20 (reference 3, each pnp source 8) in a 5 by 4 array inside a ring of dummy fingers. The two 8-finger sources share one centroid, and the 3-finger reference sits about 3.6 um off it |
| Swap switches | the four PMOS switches (W = 10, L = 0.2, four fingers each) side by side in one orientation beside the sensor mirror's drains and the cascodes XPC3 and XPC4, with the inverter's PMOS at the row's end |
| Kick capacitor | XCK, a cap_mim_m3_1 of about 200 fF from `kick` to VDD, right of the pnp array |
| Loop mirror | XP1, XP2, XP5 and XP6 as two fingers of 10/20 each, common-centroid in two rows with end dummies |
| NMOS pair | XN1 in the centre of the eight XN2 units, 3 by 3, a dummy finger at each row end |
| Resistor | four res_high_po segments side by side with a dummy strip at each end |
| Rings | an n+ ring and n+ rungs around and through the PMOS n-well, p+ rings around the NMOS group and the pnp array |

Every dummy has its terminals on its own rail. The ports (SWAP included) and the net `ptat` are
labelled on metal in the top cell. The kick capacitor makes `kick` follow the supply ramp, so the
start-up kick no longer depends on routing, and the schematic and the extracted core settle within
0.3 us of each other (`doc/notes/core-startup.md`). The core measures 150.4 by 223.5 um,
33,640 um² (0.034 mm², against a goal of 0.05 mm²), from `signoff run
signoff/ragtempsense_core.toml` in the CI run named under Results.

### DAC

| Group | Drawn as |
|---|---|
| C_in and MSB array | C_in's 192 units and the MSB array's 31 in a 15 by 15 common-centroid array, with two spare dummies, in a ring of dummy units |
| LSB array and bridge | the LSB array's 31 units and a spare unit on lsb in a 4 by 8 array with its own dummy ring. The bridge unit sits in the first array's column next to it, so TOP never enters the LSB array |
| Switches | the bit switches with their drivers, the sample phases and the input switches in one band under both arrays, the TOP and lsb reset switches in a second band above the LSB array |
| TOP | metal 4 over the C_in and MSB units only, one trunk for each pair of columns |
| Plate lines | metal 2 under their columns, metal 1 tracks under the bottom row of dummies, whose plates shield them |

Every femtofarad between TOP and a switched node is a weight, and 1 LSB is 0.78 fF.
`ragtempsense.dacweights` reads the extracted netlist, without simulating, and prints each bit's
weight and the couplings onto TOP. Each unit's top-plate wiring couples about 0.3 fF to its own
bottom plate, in proportion to the units of each weight, so the coupling rows judge what lies
beyond each net's share. The model and the agreement convert with the extracted weights.

### Comparator

| Group | Drawn as |
|---|---|
| Preamplifier pairs | XA10/XA11 and XA20/XA21 each split in halves on the diagonals of a cross-coupled quad, with a dummy at each row end |
| Loads | the stage 1 PMOS sources in one row (n p p n n p p n) between dummies and the LP switches, the stage 2 sources in the same row |
| Resistors | 0.35 um res_high_po in equal segments in series, mirrored about the VCM generator's resistor |
| Storage capacitors | XC11/XC12, XC21/XC22 and XC23/XC24 side by side, mirrored about the block's axis, over the resistors |
| StrongARM | input pair, cross-coupled pairs and precharge devices in mirrored order in the lowest tier |
| Signal pairs | INP and INN outermost between VSS trunks, every pair on its own track levels between VSS shields |

### Buffer

| Group | Drawn as |
|---|---|
| Input pair | XM1 and XM2 as a cross-coupled quad under one LVTN region, a dummy finger at each row end |
| Mirror load | XM3 and XM4 side by side on one diffusion |
| Miller capacitor | XCC, a 15 by 15 um cap_mim_m3_1, its top plate (STG1) on metal 4 |
| Zero resistors | RZA and RZB as fifteen 11 um res_high_po segments with a dummy strip at each end |

The drawn buffer is the amplifier, with INN as a port of its own, and the analog level joins INN
to OUT on VREF. Its loop bench opens the loop between OUT and INN of the extracted cell
(`doc/notes/buffer-layout.md`).

### Area

Each area is the drawn cell's bounding box, as `signoff` reports it (`<cell>.area_um2`) in the CI
run named under Results.

| Block | Size | Area |
|---|---|---|
| Core | 150.4 by 223.5 um | 33,640 um² |
| DAC | 118.2 by 106.8 um | 12,625 um² |
| Comparator | 118.5 by 128.3 um | 15,209 um² |
| Buffer | 48.3 by 44.2 um | 2,136 um² |
| DAC, comparator and buffer together | | 29,970 um², against a goal of 30,000 um² |
| All four analog blocks | | 63,610 um² |

The routed control takes a 4,273 um² die. The macro has not been assembled yet, so its own area,
with straps, shields and channels, is not known.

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
| `make all` | Builds the control for co-simulation, takes it through the OpenROAD flow, writes the routed control as kit-cell transistors, and draws the four analog blocks |
| `make sim` | Converts once at the typical corner at 0, 35, 50 and 100 C, prints each code beside 6144·ΔV_EB/V_EB2 of the same run, and reads every code back through the back end trimmed at 35 C |
| `make logic` | Builds the routed control, then runs the control's testbench in Icarus and Verilator, its power-up test in Icarus, and both again on the routed netlist with the kit's cell models |
| `make flow` | Takes the control through the stock OpenROAD flow on sky130hd into `build/flow` (part of `make all`) |
| `make gds` | Draws the core, DAC, comparator and buffer into `build/gds/` (part of `make all`); `make gds-dac` and the like draw one block |
| `make plot`, `make plot_control` | Redraw the pictures of each drawn block, of the four side by side and of the routed control in `doc/` |
| `make plots` | Redraws the datasheet's plots from the last `signoff run` in `build/signoff/ragtempsense` |
| `make test` | Runs the pytest cases in `tests/`, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | Builds the control, then runs each block's shortest bench at the crossings of the supply, temperature and process ranges, outside CI (results in `doc/crossings.md`) |

`make test` is the test command that CI runs (`.ci/run` installs what it needs first).

## Back end

The back end, `ragtempsense.backend`, is what the host runs. You install it with `pip install .`
from the project's root, and it needs numpy alone. `doc/datasheet.md` shows how to trim a chip at
35 C and read temperature from single codes, from averaged codes and from DEM pairs.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | Conversion clock, 1 MHz in fast mode, 100 kHz in low-power mode |
| START | input | Conversions repeat while START is high. START seen low returns the control to idle |
| MODE | input | 0 is fast mode, 1 is low-power mode (buffer and comparator at quarter bias) |
| CODE[9:0] | output | Result of the last conversion, valid while DONE is high |
| DEM | input | 1 swaps the sensor mirror's two sources at every conversion, in either mode |
| DONE | output | High from the falling edge of the last cycle of a conversion to the next rising edge |
| PHASE | output | The mirror state of the conversion behind CODE, loaded and cleared with CODE |

A conversion takes 14 clock cycles: three to sample and auto-zero, ten to decide and one to reset.
The bias generator and sensor core keep their currents in both modes, so one trim serves both.

## Host rules

- Hold START low while VDD ramps and for at least 20 us after VDD reaches 1.62 V, so that the bias
  has settled before the first conversion.
- Change MODE, DEM or the clock frequency only while START is low, and hold START low for at least
  three rising clock edges around such a change. A shorter low pulse may not be seen by the START
  synchroniser, and the conversion in progress then runs with the old bias. The control also takes
  MODE and DEM at every return to sampling, so both follow from the next conversion on.
- Ignore DONE until you have raised START once after power-up, because DONE can pulse while
  START's synchroniser is still unknown.
- Read CODE while DONE is high. The control has no reset pin. After power-up, or whenever START
  falls, three rising clock edges with START low bring every output to a known value and clear CODE
  and PHASE to 0, and the back end refuses a code of 0 as out of range (300 to 960).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per analog block, and the two levels above them (`ragtempsense_analog`, `ragtempsense`) |
| `rtl/` | The conversion control in SystemVerilog, in `rtl/tb/` its testbench and power-up test, and in `rtl/sim/` the simulation model of the kit's clock gate |
| `flow/` | The OpenROAD flow script, its settings and the control's timing constraints |
| `synth/` | The Yosys script that maps the control to sky130_fd_sc_hd without the flow |
| `layout/` | The klayout.db scripts that draw the four analog blocks, their shared layer table and contact rules (`layers.py`), and the scripts that picture the blocks and the routed control |
| `benches/` | ngspice testbenches, one per deck bench of the sign-off configuration |
| `ragtempsense/` | Python: the back end and the model, the command benches (model, agreement, headroom, DEM, DAC weights, logic, flow report), the gate-level netlist writer, the SPICE reader and the datasheet plots |
| `signoff/` | Sign-off configurations, the locked limits and the pending list, and in `signoff/crossings/` the configuration of the crossings run, which CI does not run |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design notes, the crossings record and the pictures |
