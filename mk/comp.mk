# Comparator, gates and strobe buffer

COMP_CONFIG ?= signoff/tidbuf.toml
COMP_CORNERS := tt,ss_hot,ss_cold,ff_cold

.PHONY: test-comp comp-corners

test: test-comp

# Check the offset search on behavioural stand-ins
test-comp:
	$(PYTHON) tests/test_comp_offset.py

# Run the short benches at the four corners, two cores at most
comp-corners: netlists
	signoff sim -j 2 $(COMP_CONFIG) tgate_ron strobe_edge --corner $(COMP_CORNERS)
	signoff sim -j 2 $(COMP_CONFIG) comp_resolve --corner $(COMP_CORNERS) --at vin=0.15,0.35
