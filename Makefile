# ----------------------------------------------------------------------------
# Makefile    build views, run tests and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELL     = cells/transconductor

.PHONY: all deps views netlist gds test unit signoff clean

all: deps views

# ----------------------------------------------------------------------------
# Python dependencies
# ----------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
views: netlist gds

netlist: build/netlist/transconductor.spice

gds: build/gds/transconductor.gds

# xschem refuses to start without its user folder
build/netlist/transconductor.spice: $(CELL)/transconductor.sch
	mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N transconductor.spice $<
	grep -q '^\.subckt transconductor VDD VSS INP INN OUT IBIAS' $@

build/gds/transconductor.gds: $(CELL)/layout.py build/netlist/transconductor.spice $(wildcard harlin/*.py)
	mkdir -p build/gds
	$(PYTHON) $(CELL)/layout.py build/netlist/transconductor.spice $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all unit signoff

unit:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/transconductor.toml

clean:
	rm -rf build
