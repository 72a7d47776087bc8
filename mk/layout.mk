# Drawn unit array

LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ARRAY_GDS := $(LAYOUT_DIR)/dac_array.gds
ARRAY_PLACEMENT := $(LAYOUT_DIR)/dac_array.placement
ARRAY_SCHEMATIC := build/cells/dac_array.spice

.PHONY: layout layout-gds layout-picture

layout-gds: $(ARRAY_GDS) $(ARRAY_SCHEMATIC)

# Draw the array in batch Magic
# Magic exits 0 after a Tcl error, so the log and the GDS are checked instead.
$(ARRAY_GDS) $(ARRAY_PLACEMENT) &: scripts/draw_array.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(ARRAY_GDS) $(ARRAY_PLACEMENT)
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/draw_array.tcl >$(LAYOUT_DIR)/draw_array.log 2>&1 </dev/null
	@grep -q '^draw_array: wrote' $(LAYOUT_DIR)/draw_array.log && test -s $(ARRAY_GDS) && test -s $(ARRAY_PLACEMENT) \
		|| { echo "Magic wrote no $(ARRAY_GDS) (see $(LAYOUT_DIR)/draw_array.log)"; rm -f $(ARRAY_GDS); exit 1; }

# Join the unit and the array for LVS
$(ARRAY_SCHEMATIC): build/cells/dac_unit.spice spice/dac_array.spice
	@mkdir -p $(@D)
	{ echo '* dac_array with its unit, joined by mk/layout.mk'; cat $^; } >$@

# Redraw the picture in doc/layout.rst
layout-picture: $(ARRAY_GDS)
	klayout -zz -rd gds=$(ARRAY_GDS) -rd png=doc/layout.png -r scripts/plot_layout.py

# Sign off the array, then rerun the static and step benches on it
layout: setup all layout-gds
	signoff run signoff/array.toml
	signoff sim $(CONFIG) static --corner $(CORNER)
	signoff sim $(CONFIG) step --corner $(CORNER)
