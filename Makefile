# alder-stim build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
LEAVES := stim_opamp stim_gm stim_cmfb stim_trim_dac stim_short stim_bias

SCHEMATICS := $(LEAVES:%=xschem/%.sch)
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists schematics check-schematics test channel clean
.DELETE_ON_ERROR:

all: netlists seq-image

include mk/seq.mk

netlists: $(NETLISTS)

schematics: $(SCHEMATICS)

# xschem/NAME.sch is generated from the hand-written device list and committed
xschem/%.sch: cells/%.cir tools/cir2sch.py
	$(PYTHON) tools/cir2sch.py $< $@

# xschem needs its own folder in HOME, and undo in memory when runs overlap
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# committed schematics must equal what the generator writes now
check-schematics:
	@mkdir -p build/check
	@for cell in $(LEAVES); do \
	  $(PYTHON) tools/cir2sch.py cells/$$cell.cir build/check/$$cell.sch || exit 1; \
	  cmp -s build/check/$$cell.sch xschem/$$cell.sch || { echo "xschem/$$cell.sch is stale: run make schematics"; exit 1; }; \
	done

clean:
	rm -rf build
