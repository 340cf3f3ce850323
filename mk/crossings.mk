# Crossing runs outside CI

CROSSINGS_CONFIG := signoff/crossings/crossings.toml
CROSSINGS_CORNERS = $(shell sed -n 's/^name = "\([sf][sf]_[a-z]*_[0-9v]*_r[bw]c[bw]\)"$$/\1/p' $(CROSSINGS_CONFIG) | paste -sd,)
CROSSINGS_JOBS ?= 6

# The screen runs once, at the corner where the block benches came out worst
CROSSINGS_SCREEN_CORNER ?= ff_hot_1v32_rbcb

.PHONY: crossings test-crossings

test: test-crossings

# Run the shortest bench of each block at every crossing
# A missed row fails the target, but only after the screen and the tables,
# so that the tables show every crossing's figures.
crossings: SHELL := /bin/bash
crossings: all
	status=0; \
	signoff sim -j $(CROSSINGS_JOBS) --out build/crossings/blocks $(CROSSINGS_CONFIG) \
	  loop settle startup tgate_ron strobe_edge comp_resolve --corner $(CROSSINGS_CORNERS) || status=1; \
	signoff sim -j 1 --out build/crossings/screen $(CROSSINGS_CONFIG) screen --corner $(CROSSINGS_SCREEN_CORNER) || status=1; \
	$(PYTHON) tools/crossings_table.py --run "make crossings" build/crossings/blocks/spec/values.csv > build/crossings/blocks.rst && \
	$(PYTHON) tools/crossings_table.py --run "make crossings" --high build/crossings/blocks/spec/values.csv > build/crossings/high.rst && \
	$(PYTHON) tools/crossings_table.py --run "make crossings" build/crossings/screen/spec/values.csv > build/crossings/screen.rst || exit 1; \
	echo "crossings: tables in build/crossings/blocks.rst, high.rst and screen.rst"; \
	if [ $$status -ne 0 ]; then echo "crossings: a row missed, see the tables"; fi; \
	exit $$status

# Check the table script
test-crossings:
	$(PYTHON) -m pytest -q tests/test_crossings_table.py
