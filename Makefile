PYTHON ?= python3
SIGNOFF ?= signoff
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all netlists routed top test design crossings plots clean

all: top

netlists: build/spice/test_control.spice build/synth/test_control.v

build/synth/test_control.json build/synth/test_control.v &: rtl/test_control.sv rtl/synth.tcl
	mkdir -p build/synth
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -c rtl/synth.tcl

build/spice/test_control.spice: build/synth/test_control.json tools/yosys_to_spice.py
	mkdir -p build/spice
	$(PYTHON) tools/yosys_to_spice.py build/synth/test_control.json $(CELL_SPICE) > $@.tmp
	mv $@.tmp $@

top: netlists
	$(SIGNOFF) sim signoff/indrailsense.toml top --corner tt

test: netlists gds flow routed
	bash tools/check.sh

design: netlists
	$(SIGNOFF) sim benches/design.toml ccii_zx ddcc_zx ccii_loop cmrr_frequency bias_release test_matrix_step modes --samples 0 --out build/signoff/design
	$(SIGNOFF) sim benches/design.toml cmrr_breakdown --corner tt --samples 30 --out build/signoff/design_samples

crossings: netlists
	$(PYTHON) tools/crossings.py 4

# the figures of doc/datasheet.rst, from the runs that feed them
plots: netlists gds
	rm -rf build/plots
	$(SIGNOFF) sim signoff/indrailsense.toml ac --out build/plots/ac -j 2
	$(SIGNOFF) sim signoff/indrailsense.toml dcgain top --corner tt --out build/plots/tt -j 2
	$(SIGNOFF) sim benches/design.toml cmrr_frequency --corner tt --out build/plots/design -j 2
	$(SIGNOFF) sim benches/design.toml cmrr_frequency --corner tt --samples 30 --out build/plots/design_samples -j 2
	$(KLAYOUT_PYTHON) layout/input_stage.py input_stage build/plots/input_stage.gds doc/input_stage.png
	$(PYTHON) tools/plots.py build/plots doc

clean:
	rm -rf build

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS_CELLS := input_stage

.PHONY: gds

gds: $(GDS_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/input_stage.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/input_stage.py $* $@

FLOW_RESULTS := build/flow/results/sky130hd/test_control/base

.PHONY: flow

flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: rtl/test_control.sv flow/config.mk flow/test_control.sdc flow/sta.tcl flow/run.sh
	bash flow/run.sh build/flow

# routed register with its clock tree and hold buffers, ports in the synthesised order
routed: build/spice/test_control_routed.spice

build/synth/test_control_routed.json: $(FLOW_RESULTS)/6_final.odb
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $(FLOW_RESULTS)/6_final.v; hierarchy -check -top test_control; check -assert -mapped; write_json $@"

build/spice/test_control_routed.spice: build/synth/test_control_routed.json build/synth/test_control.json tools/yosys_to_spice.py
	mkdir -p build/spice
	$(PYTHON) tools/yosys_to_spice.py --origin "routed netlist" --like build/synth/test_control.json $< $(CELL_SPICE) > $@.tmp
	mv $@.tmp $@
