# ------------------------------------------------------------------------------
# Makefile   netlists, tests and sign-off of munsspll
# ------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# The Python packages live in a venv under build/, because a distribution's own
# Python refuses pip installs (PEP 668). Its bin goes first on PATH for every
# recipe, so signoff's `python3 ...` bench commands find numpy as well.
VENV     := build/venv
PACKAGES := numpy==2.4.6 pytest==9.2.0
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS    := vco sspd loop_filter ref_buffer dll_delay bias cml_buffer cml_div16 \
            cmos_div2 pfd fll_pump window_comp
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS))) build/netlist/coil.spice

.PHONY: all setup netlists layout test logic bringup flow signoff blocks crossings loop-crossings plots loop-behavioural clean

all: netlists

# ==============================================================================
# Set-up of a fresh machine
# ==============================================================================
# Python packages the benches and tests import, and xschem's folder in HOME.
# The kit's tools (ngspice, xschem, Icarus, Yosys, Verilator, signoff) must already be on PATH.
TOOLS := ngspice xschem magic iverilog vvp yosys verilator openroad signoff

setup: $(VENV)/setup.stamp

$(VENV)/setup.stamp:
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@mkdir -p build $(HOME)/.xschem
	test -x $(VENV)/bin/python3 || $(PYTHON) -m venv $(VENV) \
	    || { rm -rf $(VENV); echo "python3 -m venv failed, install python3-venv"; exit 1; }
	$(VENV)/bin/python3 -m pip install -q $(PACKAGES)
	$(VENV)/bin/python3 -c 'import numpy, pytest'
	@touch $@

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
# Layout of sspd
# ==============================================================================
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/sspd.gds

build/layout/sspd.gds: layout/sspd.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sspd.tcl > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; rm -f $@; exit 1; }
	@grep -q '^sspd: ' build/layout/magic.log || { tail -20 build/layout/magic.log; rm -f $@; exit 1; }

# ==============================================================================
# Tests and sign-off
# ==============================================================================
test: setup netlists
	$(PYTHON) -m pytest -q tests

logic: setup
	$(PYTHON) benches/logic/logic_bench.py

# C bring-up code in Verilator against the model, failing unless every scenario passes
bringup: setup
	$(PYTHON) benches/bringup/bringup_bench.py --check

flow: setup
	$(PYTHON) flow/flow.py

signoff: setup netlists layout
	signoff run signoff/munsspll.toml
	signoff run signoff/sspd.toml

# ==============================================================================
# Longer runs, results recorded in doc
# ==============================================================================
blocks: netlists
	@mkdir -p build/blocks
	for bench in benches/blocks/*.sp; do \
	    ngspice -b $$bench > build/blocks/$$(basename $$bench .sp).log 2>&1 || exit 1; \
	done

# block decks, the oscillator and the model bench's helper decks at the crossings,
# one ngspice run at a time, with the extracted sspd on the tank
crossings: netlists layout
	signoff extract signoff/munsspll.toml sspd
	$(PYTHON) benches/blocks/crossings.py

# the loop bench run through at the cold slow and hot fast crossings, one ngspice run at a time
loop-crossings: netlists layout
	signoff extract signoff/munsspll.toml sspd
	$(PYTHON) benches/blocks/crossings.py --loop --jobs 1 slow_cold fast_hot_low

# datasheet plots from run folders, MODEL=... of a model bench and LOOP=... of a loop bench
plots: setup
	$(VENV)/bin/python3 -m pip install -q matplotlib==3.11.2
	$(PYTHON) doc/plots/plots.py $(if $(MODEL),--model $(MODEL) --model-label "$(MODEL_LABEL)") \
	    $(if $(LOOP),--loop $(LOOP) --loop-label "$(LOOP_LABEL)")

loop-behavioural: netlists
	$(PYTHON) benches/loop/loop_bench.py --transistor "" --name loop_behavioural

clean:
	rm -rf build
