# tidbuf build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.net)))
SCHEMATICS := $(CELLS:%=cells/%.sch)
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists schematics check-schematics cosim screen test clean

all: netlists cosim

# Run the screen and the step at tt
screen: all
	signoff sim signoff/tidbuf.toml screen --corner tt
	grep '^screen:' build/signoff/tidbuf.sim.screen/spec/screen/tt/run.log
	signoff sim signoff/tidbuf.toml settle --corner tt

# Type out schematics from device lists
schematics: $(SCHEMATICS)

cells/%.sch cells/%.sym: cells/%.net tools/net2sch.py
	$(PYTHON) tools/net2sch.py $<

# Check committed schematics against their device lists
check-schematics: | build/check
	cp cells/*.net build/check/
	$(PYTHON) tools/net2sch.py build/check/*.net
	for cell in $(CELLS); do \
	  sed 's|build/check/|cells/|' build/check/$$cell.sch | cmp -s - cells/$$cell.sch || \
	    { echo "cells/$$cell.sch differs from cells/$$cell.net"; exit 1; }; \
	  cmp -s build/check/$$cell.sym cells/$$cell.sym || \
	    { echo "cells/$$cell.sym differs from cells/$$cell.net"; exit 1; }; \
	done
	@echo "check-schematics: $(words $(CELLS)) cells match their device lists"

test: check-schematics

# Netlist leaf cells with the kit's xschemrc
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch | build/cells build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/cells build/check build/xschem-home/.xschem:
	mkdir -p $@

clean:
	rm -rf build

# Block fragments
include $(wildcard mk/*.mk)
