# tidbuf build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists cosim screen test clean

all: netlists cosim

# Run the screen and the step at tt
screen: all
	signoff sim signoff/tidbuf.toml screen --corner tt
	grep '^screen:' build/signoff/tidbuf.sim.screen/spec/screen/tt/run.log
	signoff sim signoff/tidbuf.toml settle --corner tt

# Netlist leaf cells with the kit's xschemrc
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch | build/cells build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/cells build/xschem-home/.xschem:
	mkdir -p $@

clean:
	rm -rf build

# Block fragments
include $(wildcard mk/*.mk)
