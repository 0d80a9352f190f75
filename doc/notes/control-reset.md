# Control: unknown outputs after power-up

The control has no reset pin. After power-up, three rising clock edges with START low must bring
every output to a known value, because the analog blocks start sampling on those levels and the
back end must read CODE as 0 rather than as a stale or random code.

## Cause

The power-up test in Icarus starts every flip-flop at X and holds START low for three rising
edges. The RTL before the fix left two outputs unknown:

| Output | Why it stayed unknown |
|---|---|
| AZ1 | AZ1 is the AND of a rising-edge and a falling-edge flop. The falling-edge flop read `busy`, which is known only after the third rising edge, so AZ1 stayed X with CLK high until the falling edge after it. |
| CODE | CODE cleared when an idle counter reached 2. The counter only counted up from its own value, so from X it never left X, and CODE stayed unknown for ever. |

Two-state simulators such as Verilator start every flop at a value and cannot show either case.

## Fix

The falling-edge flop now reads `start_sync`, the second synchroniser stage, which is known after
the second rising edge. It releases AZ1 at the falling edge of cycle 2 as before. A cycle 2 that
START low is about to end keeps AZ1 high, which is the idle level anyway.

CODE now clears at every rising edge where `start_sync` is low, so it is 0 at the third rising edge
with START low, from any start state. The idle counter is gone. CODE is still valid while DONE is
high, because an abort that the control sees while DONE is high takes effect only at the rising
edge that ends DONE.

LP is unchanged. It takes MODE in idle and at the rising edge of cycle 13, where the control
returns to sampling, so it never moves between the first sampling cycle and the last decision.

SWAP and PHASE, added with the DEM mode, clear on `start_sync` low as CODE does, so they are known
at the third rising edge too. LATCH and DONE now leave the kit's clock gates. Their latches are
transparent while CLK is high and take the window flip-flops, which are known at the third rising
edge, and the gate's AND holds each output at 0 while CLK is high in any case.

## Results

You can run the benches with `make logic`, or as the sign-off bench `logic`. The figures below come
from `signoff sim signoff/ragtempsense.toml logic --corner tt -j 1`, with the testbenches of the
commit that carries this note.

| Figure | RTL of commit 11f92eb | Mended RTL |
|---|---|---|
| logic.unknown_outputs (Icarus power-up test) | 2 (AZ1, CODE) | 0 |
| logic.icarus_failures | 202 | 0 |
| logic.verilator_failures | 169 | 0 |

Most failures of the old RTL are CODE still unknown after the idle cycles at the start and after
aborts. Verilator starts every flop at 0, so it shows fewer.

With SWAP and PHASE the power-up test counts 11 outputs. At commit a75c305 it still gives 0
unknown outputs on the RTL, and 0 on the routed netlist with the kit's cell models
(`logic.gate_unknown_outputs`, see `control-gate-level.md`), both from
`signoff sim signoff/ragtempsense.toml logic --corner tt -j 1`. The test now reads the outputs
10 ns after each edge instead of 1 ns, because the netlist's flip-flops change 1 ns after it.

The synthesised netlist (`build/synth/ragtempsense_control.v`) was run in Icarus with the kit's
functional cell models and zero delay against both testbenches, on the RTL of commit 9933529
(which took MODE in idle only), with 0 failures and 0 unknown outputs. That run was not part of
CI. The routed netlist now runs in the logic bench instead.
The conversion bench at tt, 50 C, fast mode (`signoff sim signoff/ragtempsense.toml conversion
--corner tt --at temp=50 --at lpmode=0 -j 2`, commit 9933529, core extracted, other blocks
schematic) gives code 603 against 602.93, an error of 0.07 LSB.
