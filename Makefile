# tekwake-dac

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := dac_unit dac_switch dac_switch4 dac_switch2 dac_switch1 dac_latch dac_clkbuf dac_bias dac_load
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/dac.toml
CORNER ?= tt

.PHONY: all setup netlists array logic size static step wake power function pdsplit signoff test clean

all: netlists array logic

# Leaf netlists from xschem
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* (see $@.log)"; rm -f $@; exit 1; }

# Array from its generator
array: spice/dac_array.spice

spice/dac_array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py $@

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Transistor benches, one corner
static step wake power function pdsplit: setup all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Whole sign-off run, every corner, sample and planted fault
signoff: setup all
	signoff run $(CONFIG)

-include mk/*.mk

test: setup all
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build
