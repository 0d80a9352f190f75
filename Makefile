# ragtempsense build and test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PNP_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(SC_HD)/spice/sky130_fd_sc_hd.spice
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := core dac comparator buffer

.PHONY: all rtl flow gates synth gds $(addprefix gds-,$(DRAWN)) plot plot_control plots sim test pytest signoff crossings backend-constants clean

all: rtl flow gates gds

# control for co-simulation
# Simulation takes the clock gate's model from rtl/sim, while synthesis and the flow read the
# kit cell from its Liberty view.
CONTROL_SIM_SOURCES := rtl/ragtempsense_control.sv rtl/sim/sky130_fd_sc_hd__dlclkp_1.sv

rtl: build/rtl/ragtempsense_control.vvp

build/rtl/ragtempsense_control.vvp: $(CONTROL_SIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s ragtempsense_control -o $@ $^

# control through the OpenROAD flow
# The flow script starts from an empty build/flow, so any change of the RTL or of flow/ reruns it.
FLOW_RESULTS := build/flow/results/sky130hd/ragtempsense_control/base
FLOW_REPORT := build/flow/reports/sky130hd/ragtempsense_control/base/ragtempsense_control_final.rpt

flow: $(FLOW_REPORT)

$(FLOW_REPORT): rtl/ragtempsense_control.sv $(wildcard flow/*)
	flow/run_flow.sh

# control as kit-cell transistors, routed, with its clock tree and wire loads
# The ports follow the RTL, which is the order the macro netlist instantiates.
CONTROL_PORTS := clk start mode dem cmp code done phase sample toprst az1 az2 latch lp swap bits

gates: build/synth/ragtempsense_control_gates.spice

build/synth/ragtempsense_control_routed.json: $(FLOW_REPORT)
	@mkdir -p $(@D)
	yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $(FLOW_RESULTS)/6_final.v; \
		hierarchy -top ragtempsense_control; write_json $@"

build/synth/ragtempsense_control_gates.spice: build/synth/ragtempsense_control_routed.json ragtempsense/gatenet.py
	$(PYTHON) -m ragtempsense.gatenet $< $(CELL_SPICE) $@ \
		--spef $(FLOW_RESULTS)/6_final.spef --ports "$(CONTROL_PORTS)"

# control mapped by Yosys alone, without the flow
synth: build/synth/ragtempsense_control.json

build/synth/ragtempsense_control.json: rtl/ragtempsense_control.sv synth/ragtempsense_control.ys
	@mkdir -p $(@D)
	ln -sf $(LIBERTY) build/synth/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -s synth/ragtempsense_control.ys

# drawn blocks
# Always redrawn, because each takes seconds and a planted fault patches a script in place.
gds: $(addprefix gds-,$(DRAWN))

gds-core:
	@mkdir -p build/gds
	$(PYTHON) layout/ragtempsense_core.py $(PNP_GDS) build/gds/ragtempsense_core.gds

gds-dac gds-comparator gds-buffer: gds-%:
	@mkdir -p build/gds
	$(PYTHON) layout/ragtempsense_$*.py build/gds/ragtempsense_$*.gds

# layout pictures for the docs, each block and the four side by side
plot: gds
	for block in $(DRAWN); do \
		$(PYTHON) layout/plot_layout.py build/gds/ragtempsense_$$block.gds doc/ragtempsense_$$block.png || exit 1; \
	done
	$(PYTHON) layout/plot_layout.py $(foreach block,$(DRAWN),build/gds/ragtempsense_$(block).gds) doc/ragtempsense_blocks.png

# routed control picture for the docs
plot_control: flow
	$(PYTHON) layout/plot_control.py $(FLOW_RESULTS)/6_final.gds doc/ragtempsense_control.png

# one conversion at each end, the middle and the trim point, read back by the back end
sim: all
	signoff sim signoff/ragtempsense.toml conversion --corner tt --at temp=0,35,50,100 --at lpmode=0 -j 4 --out build/sim
	$(PYTHON) -m ragtempsense.readout build/sim

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) -m ragtempsense.plots build/signoff/ragtempsense doc

# control benches in Icarus and Verilator, and on the routed netlist, outside signoff
# The gate-level run reads the routed netlist, so the flow comes first.
.PHONY: logic
logic: flow
	$(PYTHON) -m ragtempsense.logic

pytest:
	$(PYTHON) -m pytest -q tests

# print the CPU time of each run, ngspice and the other tools included
signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		TIMEFORMAT="cpu time of signoff run $$config: %U s user, %S s system, %R s wall"; \
		time signoff run $$config || exit 1; \
	done

test: all pytest signoff

# crossings of the ranges, outside CI
CROSSINGS_SIM := signoff sim signoff/crossings/ragtempsense_crossings.toml -j 3
CROSSINGS_BLOCKS := startup buffer_loop noise comparator_offset
CROSSINGS_CONVERSION := conversion --at temp=0,100 --at lpmode=0
LOW_VDD := --at vdd=1.62

# one signoff sim: its benches and options, then its folder under build/crossings
crossings_run = echo "crossings: $(2)"; $(CROSSINGS_SIM) $(1) --out build/crossings/$(2) || status=1;

# Every run goes ahead after a miss, so that one make records them all, and the target
# still fails at the end when any run missed.
crossings: all
	@status=0; \
	$(call crossings_run,$(CROSSINGS_BLOCKS) headroom --samples 3 --corner ss_cold,ss_cold/blocks) \
	$(call crossings_run,$(CROSSINGS_CONVERSION) --corner ss_cold,ss_cold/conversion) \
	$(call crossings_run,ramp_conversion --at temp=0,100 --corner ss_cold,ss_cold/ramp) \
	$(call crossings_run,$(CROSSINGS_BLOCKS) headroom --samples 3 --corner ss_passives_low,ss_passives_low/blocks) \
	$(call crossings_run,$(CROSSINGS_CONVERSION) --corner ss_passives_low,ss_passives_low/conversion) \
	$(call crossings_run,$(CROSSINGS_BLOCKS) headroom --samples 3 --corner ff_hot $(LOW_VDD),ff_hot_1v62/blocks) \
	$(call crossings_run,$(CROSSINGS_CONVERSION) --corner ff_hot $(LOW_VDD),ff_hot_1v62/conversion) \
	$(call crossings_run,$(CROSSINGS_BLOCKS) --samples 3 --corner ff_passives_high,ff_passives_high/blocks) \
	$(call crossings_run,$(CROSSINGS_CONVERSION) --corner ff_passives_high,ff_passives_high/conversion) \
	exit $$status

# back end constants from the nominal core at tt, outside CI
# The fit takes the sweep that the model bench writes before it judges any chip, so it
# goes ahead when the row itself misses, as it can with stale constants.
# BACKEND_VIEW=--schematic fits to the schematic core while its drawing lags behind it.
BACKEND_VIEW ?=
BACKEND_RUN := signoff sim signoff/ragtempsense.toml model --corner tt -j 1 $(BACKEND_VIEW) --out build/sim/backend

backend-constants: gds
	rm -rf build/sim/backend
	$(BACKEND_RUN) || echo "backend-constants: the model row missed or failed, fitting its sweep"
	$(PYTHON) -m ragtempsense.fit_backend build/sim/backend/spec/model/tt/core_sweep.csv \
		--run "$(BACKEND_RUN)"

clean:
	rm -rf build
