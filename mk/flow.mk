# Sequencer place and route

OPENROAD ?= openroad
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/tidbuf_seq/base
FLOW_LOGS := $(FLOW_WORK)/logs/ihp-sg13g2/tidbuf_seq/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/tidbuf_seq/base
FLOW_INPUTS := rtl/tidbuf_seq.sv flow/run.sh flow/config.mk flow/constraint.sdc \
  flow/make_tracks.tcl flow/fastroute.tcl

.PHONY: flow flow-figures test-flow

all: flow
test: test-flow

# Run the kit's flow on two cores
flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: $(FLOW_INPUTS)
	flow/run.sh

# Time both corners and print the figures
# The flow's results are not remade here, so a bench on a missing flow fails.
flow-figures: | $(FLOW_WORK)/sta
	rm -f $(FLOW_WORK)/sta/sta.rpt
	FLOW_RESULTS=$(FLOW_RESULTS) STA_REPORT=$(FLOW_WORK)/sta/sta.rpt \
	  $(OPENROAD) -no_init -exit -threads 1 flow/sta.tcl > $(FLOW_WORK)/sta/sta.log 2>&1 || \
	  { cat $(FLOW_WORK)/sta/sta.log >&2; echo "flow-figures: OpenSTA failed" >&2; exit 1; }
	$(PYTHON) flow/figures.py --sta $(FLOW_WORK)/sta/sta.rpt \
	  --route-log $(FLOW_LOGS)/5_2_route.log --drc $(FLOW_REPORTS)/5_route_drc.rpt

# Check the figure reader
test-flow:
	$(PYTHON) -m pytest -q tests/test_flow_figures.py

$(FLOW_WORK)/sta:
	mkdir -p $@
