# SEQUENCER FLOW
.PHONY: flow flow-unit-test

# stim_seq through the stock OpenROAD flow on sky130hd, work under build/flow
flow:
	$(PYTHON) tools/seq_flow.py

flow-unit-test:
	$(PYTHON) -m unittest tests.test_seq_flow -v

test: flow-unit-test
