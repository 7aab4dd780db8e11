# ----------------------------------------------------------------------------
# Makefile    build views, run tests and sign-off
# ----------------------------------------------------------------------------
VENV     = build/venv
PYTHON   = $(VENV)/bin/python
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELL     = cells/transconductor
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps views netlist gds primitives bench-primitives fit sizing compare offset gradient noise mc test unit signoff clean

all: deps views

# ----------------------------------------------------------------------------
# Python dependencies
# ----------------------------------------------------------------------------
# The project's Python is a venv in build/, so that a second clone on the
# same machine never imports this one's harlin. harlin itself is not
# installed: harlin.pth names the checkout relative to site-packages, which
# stays right when signoff copies the project with its build folder for a
# fault. The sign-off finds this Python first on PATH for the bench posts.

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

deps: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check \
	    $$($(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	                     print(*project["dependencies"], *project["optional-dependencies"]["test"])')
	$(PYTHON) -c 'import os, sysconfig; site = sysconfig.get_paths()["purelib"]; \
	              open(os.path.join(site, "harlin.pth"), "w").write(os.path.relpath(".", site) + "\n")'
	touch $@

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
views: netlist gds primitives

netlist: build/netlist/transconductor.spice

gds: build/gds/transconductor.gds

$(CELL)/transconductor.sch: $(CELL)/schematic.py $(CELL)/sizes.spice | deps
	$(PYTHON) $(CELL)/schematic.py $@

# xschem refuses to start without its user folder
build/netlist/transconductor.spice: $(CELL)/transconductor.sch
	mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N transconductor.spice $<
	grep -q '^\.subckt transconductor VDD VSS INP INN OUT IBIAS' $@

build/gds/transconductor.gds: $(CELL)/layout.py $(CELL)/sizes.spice build/netlist/transconductor.spice \
                              $(wildcard harlin/*.py) | deps
	mkdir -p build/gds
	$(PYTHON) $(CELL)/layout.py build/netlist/transconductor.spice $@

# ----------------------------------------------------------------------------
# Hand analysis and sizing
# ----------------------------------------------------------------------------
# fit and sizing rewrite the committed beta_vt.toml and sizes.spice. compare,
# offset, gradient, noise and mc run outside CI and print what they find. mc runs BENCH
# (the offset bench unless named) on the extracted netlist with SAMPLES
# mismatch draws at CORNER, at every temperature of its row or at TEMP alone
# (make mc SAMPLES=500 CORNER=ss, make mc BENCH=cmrr SAMPLES=40 TEMP=27).

fit: deps
	$(PYTHON) $(CELL)/fit.py

sizing: deps
	$(PYTHON) $(CELL)/sizing.py

compare: netlist
	$(PYTHON) $(CELL)/compare.py

offset: netlist
	$(PYTHON) $(CELL)/offset_check.py

gradient: views
	$(PYTHON) $(CELL)/gradient.py

noise: deps
	$(PYTHON) $(CELL)/noise_hand.py

BENCH   ?= offset
SAMPLES ?= 200
CORNER  ?= tt
TEMP    ?=

mc: views
	signoff sim signoff/transconductor.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES) \
	    $(if $(TEMP),--at temp=$(TEMP))

# ----------------------------------------------------------------------------
# Primitive test layouts
# ----------------------------------------------------------------------------
PRIMITIVES = nmos_row pmos_row pmos_mirror bias_sinks s1_copy s2_copy nmos_array pmos_array

primitives: $(PRIMITIVES:%=build/primitives/%.gds) $(PRIMITIVES:%=build/primitives/%.spice) \
            $(PRIMITIVES:%=build/primitives/%_reference.cir)

build/primitives/%.gds build/primitives/%.spice build/primitives/%_reference.cir: cells/primitives/layouts.py $(CELL)/beta_vt.toml \
                                                build/netlist/transconductor.spice $(wildcard harlin/*.py) | deps
	$(PYTHON) cells/primitives/layouts.py build/primitives $*

# Drawing time of Harlin against the kit's PCells, outside CI
bench-primitives: netlist
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r cells/primitives/generation.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all unit signoff

unit: deps
	$(PYTHON) -m pytest -q

# every configuration runs, and any failure fails the target
signoff: views
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
