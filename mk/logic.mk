# Decoder logic

LOGIC_DIR := build/logic
LOGIC_RTL := rtl/dac_decoder.sv rtl/dac_decoder_cosim.sv
COSIM_LIBRARY := $(LOGIC_DIR)/dac_decoder_cosim.so
COSIM_OBJECTS := $(LOGIC_DIR)/dac_decoder_cosim_obj_dir
COSIM_PORTS := $(LOGIC_DIR)/dac_decoder_ports.spice

.PHONY: logic logic-bench

logic: $(COSIM_PORTS)

# Build the d_cosim library with Verilator
# vlnggen names its output after the first .v argument and exits 0 on failure,
# so the wrapper is linked under a .v name and the result is checked.
$(COSIM_LIBRARY): $(LOGIC_RTL) mk/logic.mk
	@mkdir -p $(@D)
	rm -rf $@ $(COSIM_OBJECTS) $(COSIM_PORTS)
	ln -sf ../../rtl/dac_decoder_cosim.sv $(LOGIC_DIR)/dac_decoder_cosim.v
	cd $(LOGIC_DIR) && ngspice vlnggen -- -sv --build-jobs 1 dac_decoder_cosim.v ../../rtl/dac_decoder.sv >vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen built no $@ (see $(LOGIC_DIR)/vlnggen.log)"; exit 1; }

# Check the port order that spice/dac_decoder.spice wires
# The shim reads bits above 31 of a port wrongly, so no port may be wider than 32 bits.
$(COSIM_PORTS): $(COSIM_LIBRARY)
	grep -h '^VL_DATA' $(COSIM_OBJECTS)/inputs.h $(COSIM_OBJECTS)/outputs.h | sed 's/^/* /' >$@.tmp
	printf '* %s\n' 'VL_DATA(16,pins_in,9,0)' 'VL_DATA(8,bin_out,2,0)' 'VL_DATA(,therm_out,30,0)' | cmp - $@.tmp \
		|| { echo "d_cosim ports differ from spice/dac_decoder.spice (see $@.tmp)"; exit 1; }
	mv $@.tmp $@

# Run the Icarus bench
logic-bench:
	sh tests/logic/run_bench.sh
