# dac10 build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v
CONFIGS := $(filter-out %.limits.toml %.benches.toml %.corners.toml,$(wildcard signoff/*.toml))
BENCHES := dc tran settle wake supply noise loop startup hold sequence charge params model logic reset logic_routed reset_routed
JOBS ?= $(shell nproc)

.PHONY: all build logic stimulus logic-bench reset-bench test signoff check table crossings clean

all: build table

build: logic stimulus layout

# Compile the logic for d_cosim and its benches
logic: build/logic/dac10_ctrl_cosim.vvp build/logic/dac10_ctrl_tb.vvp build/logic/dac10_ctrl_reset_tb.vvp

build/logic/dac10_ctrl_cosim.vvp: rtl/dac10_ctrl.sv tb/dac10_ctrl_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s dac10_ctrl_cosim -o $@ $^

build/logic/%.vvp: rtl/dac10_ctrl.sv tb/%.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s $* -o $@ $^

# Write the pin stimulus of the transient benches
stimulus: build/stimulus/tran.inc

build/stimulus/tran.inc: benches/stimulus.py
	$(PYTHON) benches/stimulus.py build/stimulus

# Draw the resistor arrays, the buffer and the bias
.PHONY: layout layout-png

DRAWN := dac10_ladder_r dac10_aux_r dac10_buffer dac10_bias

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.png)

# Merge the fingers of the extracted buffer into one device each, as the macro's rows simulate it.
# Every finger is its own device in Magic's netlist, which made the dc and tran benches 15 to 19 %
# slower with no change in their figures.
build: build/extracted/dac10_buffer_merged.spice

build/extracted/dac10_buffer_merged.spice: build/layout/dac10_buffer.gds cells/dac10_buffer.spice layout/merge_fingers.py
	signoff extract signoff/dac10_buffer.toml dac10_buffer > build/layout/dac10_buffer_extract.log 2>&1 || { cat build/layout/dac10_buffer_extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/dac10_buffer.spice $@

build/layout/%.gds: layout/%.tcl layout/resistor_row.tcl layout/devices.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null >$(@D)/$*.log 2>&1
	@grep -E "^(row|buffer|bias):" $(@D)/$*.log
	@test -s $@ || { echo "make: $< wrote no $@, see $(@D)/$*.log"; exit 1; }

# Render each cell with the klayout module of $PYTHON_EXE, and copy the images into the documents
build/layout/%.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

layout-png: layout
	cp $(DRAWN:%=build/layout/%.png) doc/

logic-bench: build/logic/dac10_ctrl_tb.vvp
	vvp -n $<

reset-bench: build/logic/dac10_ctrl_reset_tb.vvp
	vvp -n $<

# Harden the logic in the kit's OpenROAD flow, once a build
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/dac10_ctrl/base
FLOW_CORES ?= 3
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ROUTED_BENCHES := build/logic/dac10_ctrl_tb_routed.vvp build/logic/dac10_ctrl_reset_tb_routed.vvp

.PHONY: flow gate-netlist logic-bench-routed reset-bench-routed

build: flow gate-netlist $(ROUTED_BENCHES) build/stimulus/supply_state.inc

flow: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.cdl

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.cdl &: rtl/dac10_ctrl.sv flow/config.mk flow/dac10_ctrl.sdc flow/post_cts.tcl flow/post_route.tcl flow/run.py
	$(PYTHON) flow/run.py run --work $(FLOW_WORK) --cores $(FLOW_CORES)

# Convert the routed netlist to the macro's logic subcircuit, and check it in reset
gate-netlist: build/logic/dac10_logic_gates.spice build/logic/gates_check/passed

build/logic/dac10_logic_gates.spice: $(FLOW_RESULTS)/6_final.cdl flow/cdl_to_spice.py benches/dac10_logic_cosim.spice
	$(PYTHON) flow/cdl_to_spice.py $< $(KIT_SPICE) $@

build/logic/gates_check/passed: build/logic/dac10_logic_gates.spice flow/check_gates.py
	$(PYTHON) flow/check_gates.py $< $(@D)
	@touch $@

# Start the supply bench's registers at code 512
build/stimulus/supply_state.inc: build/logic/dac10_logic_gates.spice benches/logic_state.py rtl/dac10_ctrl.sv
	$(PYTHON) benches/logic_state.py $< $(KIT_SPICE) $@ --code 512

# Run the logic bench and the reset test on the routed netlist
build/logic/%_routed.vvp: $(FLOW_RESULTS)/6_final.v tb/%.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s $* -o $@ $^

logic-bench-routed: build/logic/dac10_ctrl_tb_routed.vvp
	vvp -n $<

reset-bench-routed: build/logic/dac10_ctrl_reset_tb_routed.vvp
	vvp -n $<

test:
	$(PYTHON) -m pytest -q tests

# Run every configuration whole, as CI does
signoff: build
	@for config in $(CONFIGS); do echo "make: signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

check: build test signoff

# Run each bench at the typical corner and print the table and the open rows.
# signoff sim fails on every missed row, open ones too, so its status is kept and
# only a miss that is neither open nor a stretch row fails the target.
table: build
	@mkdir -p build/signoff
	@status=0; signoff sim signoff/dac10.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/typical \
	  > build/signoff/typical.log 2>&1 || status=$$?; \
	cat build/signoff/typical.log; \
	if [ -f build/signoff/typical/spec/table.md ]; then cat build/signoff/typical/spec/table.md; else echo "make: no table was written"; fi; \
	$(PYTHON) benches/table.py build/signoff/typical.log $$status signoff/dac10.toml signoff/pending dac10

# Run each block's shortest bench once at the crossings that CI does not run
crossings: build
	signoff sim signoff/crossings/dac10_crossings.toml dc loop startup hold sequence settle wake noise -j $(JOBS) --out build/signoff/crossings

# Records of the real-number model that CI does not run. The mismatch record takes the
# unit's sigma in each of two mismatch samples and sweeps 1,000 draws of the model in each.
.PHONY: model-mismatch model-iref

CORNER ?= tt

model-mismatch: build
	signoff sim signoff/records/dac10_records.toml model_mismatch --corner tt --samples 2 -j 2 --out build/signoff/model_mismatch

model-iref: build
	signoff sim signoff/records/dac10_records.toml model_iref --corner $(CORNER) --samples 0 -j 1 --out build/signoff/model_iref_$(CORNER)

# Record of the hold under 20 mismatch samples at slow_cold, with its two rows, which CI does not run
.PHONY: hold-mismatch

hold-mismatch: build
	signoff sim signoff/records/dac10_records.toml hold --corner slow_cold --samples 20 -j $(JOBS) --out build/signoff/hold_mismatch

# Write the datasheet's table and plots from the sign-off runs in build/signoff, with matplotlib,
# which CI does not need
.PHONY: datasheet

RUN ?= $(error name the run, for example make datasheet RUN="CI run of commit abc1234")
datasheet:
	$(PYTHON) doc/figures.py "$(RUN)"
	$(PYTHON) doc/plots.py build/signoff/dac10/spec --out doc

clean:
	rm -rf build
