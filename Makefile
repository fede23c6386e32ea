PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
SIGNOFF ?= signoff
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/conv_ctrl.sv

# LOGIC FLOW
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/conv_ctrl/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# Flops switch 0.1 ns after the clock, so that the tree's buffer levels
# cannot race them and the outputs settle before the bench samples at 1 ns.
GATE_SIM := $(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.1 $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

.PHONY: all rtl gate flow logic-bench logic-flow unit demo signoff test layout simulated layout-png crossings model-records plots characteristics clean

all: rtl gate

rtl: build/conv_ctrl_cosim.vvp build/conv_ctrl_tb.vvp

build/conv_ctrl_cosim.vvp: $(RTL) rtl/conv_ctrl_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/conv_ctrl_tb.vvp: $(RTL) tb/conv_ctrl_tb.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $^

logic-bench: build/conv_ctrl_tb.vvp
	$(VVP) -n $<

flow: $(FLOW_NETLIST)

# The whole flow runs again from synthesis on any change, about a minute.
$(FLOW_NETLIST): $(RTL) flow/config.mk flow/conv_ctrl.sdc
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
	  > $(FLOW_WORK)/flow.log 2>&1 || { tail -20 $(FLOW_WORK)/flow.log; exit 1; }

gate: build/conv_ctrl_gate_tb.vvp build/conv_ctrl_gate_cosim.vvp build/channel_gate.sp build/channel_gate_setup.inc

build/conv_ctrl_gate_tb.vvp: $(FLOW_NETLIST) tb/conv_ctrl_tb.sv
	$(GATE_SIM) -o $@ $^

build/conv_ctrl_gate_cosim.vvp: $(FLOW_NETLIST) rtl/conv_ctrl_cosim.sv
	$(GATE_SIM) -DACTIVITY_VCD -o $@ $^

# The power bench runs the channel with the routed netlist in place of the
# RTL. Its copies of the channel and of the bench setup differ in the logic's
# model card alone.
build/channel_gate.sp: circuits/channel.sp
	mkdir -p build
	sed -e 's/conv_ctrl_rtl/conv_ctrl_gate/' -e 's|build/conv_ctrl_cosim.vvp|build/conv_ctrl_gate_cosim.vvp|' $< > $@
	grep -q 'conv_ctrl_gate d_cosim .*build/conv_ctrl_gate_cosim.vvp' $@

build/channel_gate_setup.inc: benches/channel_setup.inc
	mkdir -p build
	sed 's|circuits/channel.sp|build/channel_gate.sp|' $< > $@
	grep -q 'build/channel_gate.sp' $@

logic-flow: $(FLOW_NETLIST) build/conv_ctrl_gate_tb.vvp
	$(PYTHON) flow/figures.py $(FLOW_WORK) build/conv_ctrl_gate_tb.vvp

# core.tcl starts from an empty build/layout, so it runs first. Every other
# block draws in a folder of its own under it and writes its GDS beside the core's.
LAYOUT_BLOCKS := core ctrl_amp bias

layout:
	mkdir -p build
	for block in $(LAYOUT_BLOCKS); do \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl </dev/null > build/layout_$$block.log 2>&1 \
	    || { tail -20 build/layout_$$block.log; exit 1; }; \
	  grep '^DRC .*errors' build/layout_$$block.log || { echo "layout/$$block.tcl printed no DRC count"; exit 1; }; \
	done

# Each drawn block is simulated from signoff's extraction with the shorted
# dummies left out, since they carry no current but cost as much as any other
# device at every time point. signoff checks the copy against the schematic.
simulated: layout
	for block in $(LAYOUT_BLOCKS); do \
	  $(SIGNOFF) extract signoff/$$block.toml $$block && \
	  $(PYTHON) layout/simulated.py build/extracted/$$block.spice build/simulated/$$block.spice || exit 1; \
	done

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/gated_ref.gds doc/gated_ref_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/core.gds doc/core_layout.png --width 1600
	$(PYTHON_EXE) layout/render.py build/layout/ctrl_amp.gds doc/ctrl_amp_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/bias.gds doc/bias_layout.png

# The blocks' shortest benches at the crossings, outside CI, each corner in
# two runs: nominal, then the mismatch rows with their 30 samples. The record is
# rewritten from the logs.
CROSSING_CORNERS := ss_cold_high_supply ff_hot_low_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := ctrl_loop int_loop int_reset int_release vwe_loop vdump_loop bias_startup psr_we noise_b ls_switch comp_kick comp_kick_far comp_decision
CROSSING_MISMATCH := copy_match comp_threshold
CROSSING_JOBS ?= 2

crossings: rtl simulated
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(CROSSING_JOBS) \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  echo $$? > build/crossings/$$corner.status; \
	  $(SIGNOFF) sim crossings/crossings.toml $(CROSSING_MISMATCH) --corner $$corner --samples 30 -j $(CROSSING_JOBS) \
	    --out build/crossings/$$corner-mismatch > build/crossings/$$corner-mismatch.log 2>&1; \
	  echo $$? > build/crossings/$$corner-mismatch.status; \
	done
	$(PYTHON) crossings/record.py $(foreach corner,$(CROSSING_CORNERS),build/crossings/$(corner).log build/crossings/$(corner)-mismatch.log) > doc/crossings.rst

# MODEL RECORDS AND DATASHEET
# Outside CI. They read what the last `make test` left under SPEC_RUNS: the
# model bench's block run at tt with loops = 0, the +250 nA loop at tt and the
# table of values, so the records, curves and characteristics all come from
# one run, which RUN must name, for example RUN="the clean-clone CI run of
# commit 01de0e6". plots needs matplotlib.
SPEC_RUNS ?= build/signoff/channel/spec
RECORDS := build/records
NAMED_RUN = @test -n "$(RUN)" || { echo 'name the run that left $(SPEC_RUNS): RUN="..."' >&2; exit 1; }

model-records:
	$(NAMED_RUN)
	rm -rf $(RECORDS) && mkdir -p $(RECORDS)
	$(PYTHON) model/records.py $(SPEC_RUNS)/model/tt_loops_0/parameters.txt \
	  --source "the model bench's block run at tt on the extracted blocks in $(RUN)" --tables $(RECORDS) > $(RECORDS)/model_records.rst
	mv $(RECORDS)/model_records.rst doc/model_records.rst

plots: model-records layout-png
	$(NAMED_RUN)
	$(PYTHON) doc/plots.py --loop $(SPEC_RUNS)/loop_pos250/tt/loop.txt \
	  --loop-source "extracted blocks, tt, $(RUN)" --tables $(RECORDS) --model-source "tt, $(RUN)"

characteristics:
	$(NAMED_RUN)
	mkdir -p $(RECORDS)
	$(PYTHON) doc/characteristics.py $(SPEC_RUNS)/values.csv --run "$(RUN)" > $(RECORDS)/characteristics.rst
	mv $(RECORDS)/characteristics.rst doc/characteristics.rst

unit:
	$(PYTHON) -m pytest -q tests

demo: rtl simulated
	$(SIGNOFF) sim signoff/channel.toml loop_pos250 --corner tt

# signoff runs at most seven simulations at once. On eight cores a run took
# 1.17 times its CPU time alone with six or seven running and 1.69 times with
# eight.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$((n < 7 ? n : 7)))

signoff: rtl gate simulated
	for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || exit 1; done

test: rtl gate unit signoff
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
