# Unit sizing

.PHONY: size

size: build/cells/dac_unit.spice
	$(PYTHON) scripts/size.py
