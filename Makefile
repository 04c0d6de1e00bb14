PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LYP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF_RUNS := $(SIGNOFF_CONFIGS:signoff/%.toml=signoff-%)

LEAVES := saldiv_bias saldiv_buffer saldiv_latch saldiv_c2c
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/saldiv_core.spice
REQUIREMENTS := build/requirements.done

.PHONY: all netlists layout extracted layout-png requirements crossed typical sweep plots unit signoff test clean $(SIGNOFF_RUNS)

all: netlists layout extracted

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

# DRAWN CELLS
# each layout/CELL.tcl draws CELL with the procedures of layout/draw.tcl
DRAWN := $(basename $(notdir $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))))
LAYOUT := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUT)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# EXTRACTED CELLS
# Magic's extraction through each cell's own configuration, its fingers then joined into
# multi-finger devices for the models configurations' benches (saldiv/merge.py)
EXTRACTED := $(DRAWN:%=build/merged/%.spice)

extracted: $(EXTRACTED)

build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

.PRECIOUS: build/extracted/%.spice

build/merged/%.spice: build/extracted/%.spice saldiv/merge.py
	$(PYTHON) -m saldiv.merge $< $@

# generated pictures for the README and the datasheet, committed
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/layout_png.py
	klayout -zz -r layout/layout_png.py -rd cell=$* -rd gds=$< -rd lyp=$(LYP) -rd png=$@

# PYTHON PACKAGES
requirements: $(REQUIREMENTS)

$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

# CROSSED CORNERS
# block benches and the divider at the crossings, outside CI
crossed: netlists layout extracted $(REQUIREMENTS)
	signoff sim crossed/saldiv_crossed.toml bias c2c hold buffer divide pushing --samples 0 --out build/crossed

# SENSITIVITY SWEEP
# transistor bisections and the model from 3 to 6 GHz at tt and ss_1v62_85, outside CI; the CSV is committed
sweep: netlists layout extracted $(REQUIREMENTS)
	$(PYTHON) -m saldiv.sweep --out doc/sensitivity_sweep.csv --runs build/sweep

# DATASHEET PLOTS
# generated PNGs, committed; VALUES is a CI run's values file, LO_RUN a divide run at tt, and the
# footers name the runs, e.g. RUN="make test at 1a2b3c4" SWEEP_RUN="make sweep at 5d6e7f8"
VALUES ?= build/signoff/saldiv/spec/values.csv
LO_RUN ?= build/signoff/saldiv/spec/divide/tt
plots: $(REQUIREMENTS)
	$(PYTHON) -m saldiv.plots --values $(VALUES) --sweep doc/sensitivity_sweep.csv --lo-run $(LO_RUN) \
		--run "$(RUN)" --sweep-run "$(SWEEP_RUN)" --out doc

# DIVIDER AT TYPICAL
typical: netlists layout extracted $(REQUIREMENTS)
	signoff sim typical/saldiv_typical.toml divide --corner tt --samples 0 --out build/typical

# TESTS
unit: $(REQUIREMENTS) extracted
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and any failure fails the target. They run side by side. saldiv holds
# most of the CPU time, so it takes all eight cores. The low-resistor die takes two, so that its
# serial sensitivity search ends before saldiv does, and the drawn cells and the leakage die take
# one each and end within a few minutes.
JOBS_saldiv := 8
JOBS_saldiv_lowres := 2
JOBS_saldiv_core := 1
JOBS_saldiv_buffer := 1
JOBS_saldiv_c2c := 1
JOBS_saldiv_leak := 1

signoff: netlists layout extracted $(REQUIREMENTS)
	$(MAKE) --no-print-directory -k -j$(words $(SIGNOFF_RUNS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	@echo "== signoff run signoff/$*.toml"
	signoff run -j $(or $(JOBS_$*),1) signoff/$*.toml

test: unit signoff

clean:
	rm -rf build spec
