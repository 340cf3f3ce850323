# Drawn core

KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_LEAVES := tidbuf_stage1 tidbuf_stage2 tidbuf_stage3 tidbuf_iac tidbuf_range

.PHONY: layout

all: layout
netlists: build/cells/tidbuf_core.spice

# Draw the core and its picture
# The kit's PCell library writes preprocessed modules to fixed names in the
# temporary folder, so each build gets a folder of its own to avoid a race
# between builds that run side by side.
layout: | build/gds build/klayout-tmp
	rm -f build/gds/tidbuf_core.gds
	TMPDIR=$(CURDIR)/build/klayout-tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/tidbuf_core.py
	@test -s build/gds/tidbuf_core.gds || { echo "KLayout wrote no tidbuf_core.gds"; exit 1; }

# Join the core and its leaves into the LVS schematic
build/cells/tidbuf_core.spice: spice/tidbuf_core.spice $(CORE_LEAVES:%=build/cells/%.spice)
	cat $^ > $@

build/gds build/klayout-tmp:
	mkdir -p $@
