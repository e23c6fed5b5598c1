# REAL-NUMBER MODEL
VVP ?= vvp
.PHONY: model-test

build/rtl/stim_channel_model_tb.vvp: rtl/stim_channel_model.sv tests/model/stim_channel_model_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

# the testbench prints its failure count; anything but "failures = 0" fails
model-test: build/rtl/stim_channel_model_tb.vvp
	$(VVP) -n $< >build/rtl/stim_channel_model_tb.log 2>&1; status=$$?; cat build/rtl/stim_channel_model_tb.log; \
	  [ $$status -eq 0 ] && grep -qx "failures = 0" build/rtl/stim_channel_model_tb.log

# records too long for CI, on the model, written to doc/records.md
.PHONY: records
records: all layout
	$(PYTHON) tools/records.py
