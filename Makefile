# Build and test targets of the ADPLL IP

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all setup netlists rtl test loop signoff clean

all: netlists rtl

# SET-UP
setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p $(HOME)/.xschem

# LEAF CELLS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# LOGIC
LOGIC_SOURCES := $(filter-out rtl/loop_filter_cosim.sv,$(wildcard rtl/*.sv))

rtl:
	@mkdir -p build
	iverilog -g2012 -Wall -o build/adpll_ctrl.vvp -s adpll_ctrl $(LOGIC_SOURCES)
	iverilog -g2012 -Wall -o build/loop_filter_cosim.vvp rtl/loop_filter_cosim.sv rtl/loop_filter.sv rtl/fine_decode.sv

# TESTS
test: setup netlists
	$(PYTHON) -m pytest -q tests

# MAIN JOB
loop: setup netlists
	signoff sim signoff/adpll.toml loop --corner tt

signoff: all
	signoff run signoff/adpll.toml

include mk/loop.mk mk/regs.mk mk/logic.mk mk/model.mk mk/crossings.mk

clean:
	rm -rf build
