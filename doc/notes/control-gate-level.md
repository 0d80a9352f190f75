# Control: testbench on the routed netlist

The control's testbench and its power-up test also run against the routed netlist that the flow
writes (`build/flow/results/sky130hd/ragtempsense_control/base/6_final.v`). The netlist is
simulated in Icarus with the kit's own cell models from
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/` (`primitives.v` and `sky130_fd_sc_hd.v`),
so the clock tree, the hold buffers, the port buffers and the two clock gates are all in the run.
`make logic` runs the flow first when it is out of date. `ragtempsense/logic.py` prints the
results as `gate_failures` (the bench's own failures and its DEM failures together) and
`gate_unknown_outputs`.

## Compile options

The cell models are compiled with two defines:

| Define | Effect |
|---|---|
| `FUNCTIONAL` | selects the models without specify blocks, so no timing check and no notifier runs |
| `UNIT_DELAY=#1` | gives every flip-flop 1 ns from clock to output, while the other cells stay at zero delay |

Zero delay in the flip-flops would let a leaf of the clock tree see the new value of a flip-flop
on another leaf within the same time step, which is a simulation race and not a circuit fault.
`+nospecify` is not used. The run gives no timing figures, which come from the flow.

## Settling time in the benches

Both benches used to read the outputs 1 ns after each clock edge. Against the netlist of the RTL
that became commit e56f7b4, the power-up test then found 9 outputs unknown with CLK high after
three rising edges and none with CLK low. The flip-flops change exactly 1 ns after the edge, so
the bench read them in the same time step as they changed. Both benches now read every output
10 ns after the edge, which is still early in the 500 ns half period. The RTL results did not
change.

## Refusals

The run fails, and prints no figure, when the netlist is missing, when it is older than the RTL
or the flow settings (`flow/config.mk`, `flow/ragtempsense_control.sdc`, `flow/run_flow.sh`), or
when the cell models are missing. A run with `make all` builds the flow before the logic bench.

To check that the run reads the netlist, the drivers of CODE[0] and CODE[1] were exchanged in a
scratch copy of the netlist that `make flow` wrote at commit e56f7b4. The bench then reported 1788
failures.

## Results

The figures below come from `signoff sim signoff/ragtempsense.toml logic --corner tt -j 1` at
commit a75c305, after `make flow`.

| Figure | Value |
|---|---|
| logic.gate_failures | 0 |
| logic.gate_unknown_outputs | 0 |
