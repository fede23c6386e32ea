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

.PHONY: all rtl logic-bench unit demo signoff test layout layout-png crossings clean

all: rtl

rtl: build/conv_ctrl_cosim.vvp build/conv_ctrl_tb.vvp

build/conv_ctrl_cosim.vvp: $(RTL) rtl/conv_ctrl_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/conv_ctrl_tb.vvp: $(RTL) tb/conv_ctrl_tb.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $^

logic-bench: build/conv_ctrl_tb.vvp
	$(VVP) -n $<

layout:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/gated_ref.gds doc/gated_ref_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/core.gds doc/core_layout.png --width 1600

# The blocks' shortest benches at the crossings, outside CI, each corner in
# two runs: nominal, then the mismatch rows with their 30 samples. The record is
# rewritten from the logs.
CROSSING_CORNERS := ss_cold_high_supply ff_hot_low_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := ctrl_loop int_loop int_reset int_release vwe_loop vdump_loop bias_startup psr_we noise_b ls_switch comp_kick comp_kick_far comp_decision
CROSSING_MISMATCH := copy_match comp_threshold
CROSSING_JOBS ?= 2

crossings: rtl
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

unit:
	$(PYTHON) -m pytest -q tests

demo: rtl
	$(SIGNOFF) sim signoff/channel.toml loop_pos250 --corner tt

signoff: rtl layout
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: rtl unit signoff
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
