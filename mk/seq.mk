# WAKE-UP SEQUENCER
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: seq-test seq-image

seq-image: build/rtl/stim_seq.vvp

# compiled image loaded by d_cosim (ivlng) in spice/stim_seq_cosim.spice
build/rtl/stim_seq.vvp: rtl/stim_seq.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

build/rtl/stim_seq_tb.vvp: rtl/stim_seq.sv tests/seq/stim_seq_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

seq-test: build/rtl/stim_seq_tb.vvp
	$(VVP) -n $< >build/rtl/stim_seq_tb.log 2>&1; status=$$?; cat build/rtl/stim_seq_tb.log; exit $$status
