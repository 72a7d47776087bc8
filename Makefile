# tekwake-dac

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := dac_unit dac_switch dac_switch4 dac_switch2 dac_switch1 dac_latch dac_clkbuf dac_bias dac_load
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/dac.toml
CORNER ?= tt

.PHONY: all setup netlists array logic bench-netlists size static static-cells step wake power function pdsplit noise sfdr agree signoff test clean

all: netlists array logic bench-netlists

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

# Core copies with ammeters, for the static cell bench and the power benches
bench-netlists: build/bench/dac_core_metered.spice build/bench/dac_core_power.spice

build/bench/dac_core_metered.spice: spice/dac_core.spice tekwake/ngspice.py
	$(PYTHON) -m tekwake.ngspice meter $< $@

build/bench/dac_core_power.spice: spice/dac_core.spice tekwake/ngspice.py
	$(PYTHON) -m tekwake.ngspice power $< $@

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Transistor benches, one corner
step wake power function pdsplit noise: setup all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Model benches, one corner: fits, then the spectrum or the ramp against the transistors
sfdr agree: setup all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Static rows from the cell currents, one corner
static-cells: setup all
	signoff sim $(CONFIG) static --corner $(CORNER)

# Whole-core 256-code sweep over the 20 samples, outside CI
static: setup all
	signoff sim benches/static_core.toml static_core --corner $(CORNER)

# Whole sign-off run of every configuration, every corner, sample and planted fault
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, which is printed
# when all have ended, so that the small array run hides under the macro run.
signoff: setup all layout-gds
	@mkdir -p build/signoff-logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "make: signoff run $$config"; \
		{ signoff run $$config >build/signoff-logs/$$name.log 2>&1; echo $$? >build/signoff-logs/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "make: signoff run $$config printed:"; \
		cat build/signoff-logs/$$name.log; \
		test "$$(cat build/signoff-logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

-include mk/*.mk

test: setup all
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build
