# ragtempsense build and test

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(SC_HD)/spice/sky130_fd_sc_hd.spice
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl gates sim test pytest signoff clean

all: rtl gates

# control for co-simulation
rtl: build/rtl/ragtempsense_control.vvp

build/rtl/ragtempsense_control.vvp: rtl/ragtempsense_control.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# control as kit-cell transistors
gates: build/synth/ragtempsense_control_gates.spice

build/synth/ragtempsense_control.json: rtl/ragtempsense_control.sv synth/ragtempsense_control.ys
	@mkdir -p $(@D)
	ln -sf $(LIBERTY) build/synth/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -s synth/ragtempsense_control.ys

build/synth/ragtempsense_control_gates.spice: build/synth/ragtempsense_control.json ragtempsense/gatenet.py
	$(PYTHON) -m ragtempsense.gatenet $< $(CELL_SPICE) $@

# one conversion at each end and the middle of the range
sim: all
	signoff sim signoff/ragtempsense.toml conversion --corner tt --at temp=0,50,100 --at lpmode=0 --out build/sim

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: all pytest signoff

clean:
	rm -rf build
