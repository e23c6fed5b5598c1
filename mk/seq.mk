# WAKE-UP SEQUENCER
IVERILOG ?= iverilog
PYTHON ?= python3

.PHONY: seq-test seq-image

seq-image: build/rtl/stim_seq.vvp

# compiled image loaded by d_cosim (ivlng) in spice/stim_seq_cosim.spice
build/rtl/stim_seq.vvp: rtl/stim_seq.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

# the sign-off bench sequencer_bench, run here into build/rtl; any failed check fails the target
seq-test:
	@mkdir -p build/rtl
	SIGNOFF_DIR=$(CURDIR)/build/rtl $(PYTHON) benches/sequencer.py --strict
