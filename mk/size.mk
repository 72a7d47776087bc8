# Unit sizing

.PHONY: size

size: build/cells/dac_unit.spice build/cells/dac_switch.spice
	$(PYTHON) scripts/size.py
