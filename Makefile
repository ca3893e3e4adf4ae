# ------------------------------------------------------------------------------
# Makefile   netlists, tests and sign-off of munsspll
# ------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS    := vco sspd loop_filter ref_buffer dll_delay bias cml_buffer cml_div16 \
            cmos_div2 pfd fll_pump window_comp
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS))) build/netlist/coil.spice

.PHONY: all netlists test signoff blocks loop-behavioural clean

all: netlists

# ==============================================================================
# Netlists
# ==============================================================================
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the coil has no kit model, so its hand-written subcircuit is used as it is
build/netlist/coil.spice: cells/coil.spice
	@mkdir -p build/netlist
	cp $< $@

# ==============================================================================
# Tests and sign-off
# ==============================================================================
test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/munsspll.toml

# ==============================================================================
# Longer runs, results recorded in doc
# ==============================================================================
blocks: netlists
	@mkdir -p build/blocks
	for bench in benches/blocks/*.sp; do \
	    ngspice -b $$bench > build/blocks/$$(basename $$bench .sp).log 2>&1 || exit 1; \
	done

loop-behavioural: netlists
	$(PYTHON) benches/loop/loop_bench.py --transistor "" --name loop_behavioural

clean:
	rm -rf build
