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

.PHONY: all rtl logic-bench unit demo signoff test layout layout-png clean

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

unit:
	$(PYTHON) -m pytest -q tests

demo: rtl
	$(SIGNOFF) sim signoff/channel.toml loop_pos250 --corner tt

signoff: rtl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: rtl unit signoff
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
