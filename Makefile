# ----------------------------------------------------------------------------
# Makefile   Dhavek build, simulation and checks
# ----------------------------------------------------------------------------
export PDK := ihp-sg13g2
SHELL := /bin/bash

CELLS    := $(patsubst xschem/%.net,%,$(wildcard xschem/dhv_*.net))
NETLISTS := $(patsubst %,build/netlists/%.spice,$(CELLS))
CONFIGS  := $(wildcard signoff/*.toml)
FUNCTION := build/signoff/dhavek.sim.function/spec/function/tt

.PHONY: all netlists schematics layout rules plot-layout sim flow check test signoff yield crossings datasheet clean

all: netlists rtl

include rtl/rtl.mk

# ---- schematics from device lists ------------------------------------------
schematics: $(patsubst %,xschem/%.sch,$(CELLS))

xschem/%.sch: xschem/%.net xschem/schgen.py
	python3 xschem/schgen.py $<

# ---- netlists from schematics ----------------------------------------------
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/netlists \
	    --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ---- hold amplifier layout ---------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/dhv_amp.gds build/netlists/dhv_amp.spice

build/layout/dhv_amp.gds: layout/dhv_amp.tcl layout/fix_gds.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/dhv_amp.tcl > dhv_amp_magic.log 2>&1
	@grep -E "bbox|Magic DRC|^  [A-Z].*: [0-9]+ " build/layout/dhv_amp_magic.log
	python3 layout/fix_gds.py build/layout/dhv_amp_magic.gds $@

# ---- own rule measurements on the drawn amplifier ---------------------------
rules: layout
	python3 layout/check_latchup.py build/layout/dhv_amp.gds
	python3 layout/check_wide_metal.py build/layout/dhv_amp.gds

# ---- layout view, committed beside its generator -------------------------------
plot-layout: layout
	python3 layout/plot_layout.py build/layout/dhv_amp.gds doc/plots/dhv_amp_layout.png

# ---- main job: function bench at typical -----------------------------------
sim: all layout
	signoff sim signoff/dhavek.toml function --corner tt
	@mkdir -p doc/plots
	python3 benches/held_spectrum.py $(FUNCTION)/function.dat --start 28.0e-6 \
	    --plot doc/plots/function.png \
	    --title "function bench, tt, commit $$(git rev-parse --short HEAD)"

# ---- calibration logic through the stock OpenROAD flow -----------------------
flow:
	python3 benches/flow_bench.py

# ---- longer runs outside CI ---------------------------------------------------
yield: all layout
	signoff run yield/dhavek-yield.toml

crossings: all layout
	signoff run signoff/crossings/dhavek-crossings.toml

# ---- datasheet tables and curves from a signoff run -------------------------
# The rejection bench has no row, so signoff run leaves it out; it runs here.
DATASHEET_RUN   ?= build/signoff/dhavek
DATASHEET_LABEL ?= the signoff run of commit $(shell git rev-parse --short HEAD)
REJECTION_RUN   := build/signoff/dhavek.sim.rejection

datasheet: all layout
	signoff sim signoff/dhavek.toml rejection --out $(REJECTION_RUN)
	python3 doc/characteristics.py $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)" \
	    --rejection $(REJECTION_RUN) \
	    --rejection-label "signoff sim of the rejection bench, commit $$(git rev-parse --short HEAD)"
	python3 doc/datasheet_plots.py $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)"

# ---- checks -----------------------------------------------------------------
test:
	python3 -m unittest discover -s tests -v

signoff: all layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test rules signoff

clean:
	rm -rf build
