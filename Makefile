PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES := saldiv_bias saldiv_buffer saldiv_latch saldiv_c2c
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/saldiv_core.spice

.PHONY: all netlists typical unit signoff test clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, which CI starts empty
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the core's schematic file carries its latch
build/netlist/saldiv_core.spice: spice/saldiv_core.spice build/netlist/saldiv_latch.spice
	cat $^ > $@

# DIVIDER AT TYPICAL
typical: netlists
	signoff sim signoff/saldiv.toml divide --corner tt --samples 0

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any failure fails the target
signoff: netlists
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build spec
