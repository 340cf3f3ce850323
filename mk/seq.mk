# Screen sequencer

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
SEQ_IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

SEQ_RTL := rtl/tidbuf_seq.sv
COSIM_VVP := build/cosim/tidbuf_seq_cosim.vvp
SEQ_TB_VVP := build/seq/tidbuf_seq_tb.vvp
MODEL_RTL := rtl/tidbuf_model_corners.sv rtl/tidbuf_model.sv
SCREEN_TB_VVP := build/seq/tidbuf_screen_tb.vvp

.PHONY: cosim test-seq test-cosim test-screen screen-bench

test: test-seq test-cosim test-screen

# Compile the d_cosim wrapper for ivlng
cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/tidbuf_seq_cosim.sv $(SEQ_RTL) | build/cosim
	$(IVERILOG) $(SEQ_IVERILOG_FLAGS) -s tidbuf_seq_cosim -o $@ $^

# Run the sequencer testbench in Icarus
test-seq: SHELL := /bin/bash
test-seq: $(SEQ_TB_VVP)
	set -o pipefail; $(VVP) -n $< | tee build/seq/tidbuf_seq_tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/seq/tidbuf_seq_tb.log

$(SEQ_TB_VVP): tests/seq/tidbuf_seq_tb.sv tests/seq/tidbuf_seq_monitor.svh $(SEQ_RTL) | build/seq
	$(IVERILOG) $(SEQ_IVERILOG_FLAGS) -I tests/seq -s tidbuf_seq_tb -o $@ $(filter %.sv,$^)

# Run the screen testbench around the buffer model
# The bench exits 0 with a complete log, so that signoff judges its failures;
# test-screen then refuses any failure.
screen-bench: SHELL := /bin/bash
screen-bench: $(SCREEN_TB_VVP)
	set -o pipefail; $(VVP) -n $< | tee build/seq/tidbuf_screen_tb.log
	grep -Eq '^checks = [0-9]+$$' build/seq/tidbuf_screen_tb.log
	grep -Eq '^known_misses = [0-9]+$$' build/seq/tidbuf_screen_tb.log
	grep -Eq '^failures = [0-9]+$$' build/seq/tidbuf_screen_tb.log

test-screen: screen-bench
	grep -Eq '^failures = 0$$' build/seq/tidbuf_screen_tb.log

$(SCREEN_TB_VVP): $(MODEL_RTL) tests/seq/tidbuf_screen_tb.sv tests/seq/tidbuf_seq_monitor.svh $(SEQ_RTL) | build/seq
	$(IVERILOG) $(SEQ_IVERILOG_FLAGS) -I tests/seq -s tidbuf_screen_tb -o $@ $(filter %.sv,$^)

# Run the co-simulation deck
# Check the compiled sequencer first, because ngspice hangs when Icarus finds no file.
test-cosim: SHELL := /bin/bash
test-cosim: $(COSIM_VVP) tests/cases/seq_cosim.sp
	test -s $(COSIM_VVP)
	set -o pipefail; $(NGSPICE) -b tests/cases/seq_cosim.sp 2>&1 | tee build/cosim/seq_cosim.log
	! grep -q 'mismatched XSPICE/co-simulator' build/cosim/seq_cosim.log
	grep -Eq '^cosim_ok = 1\.0+e\+00$$' build/cosim/seq_cosim.log

build/cosim build/seq:
	mkdir -p $@
