# Decoder logic

LOGIC_DIR := build/logic
LOGIC_RTL := rtl/dac_decoder.sv rtl/dac_decoder_cosim.sv
COSIM_LIBRARY := $(LOGIC_DIR)/dac_decoder_cosim.so
COSIM_OBJECTS := $(LOGIC_DIR)/dac_decoder_cosim_obj_dir
COSIM_PORTS := $(LOGIC_DIR)/dac_decoder_ports.spice
BENCH_SOURCES := tests/logic/dac_decoder_tb.sv tests/logic/run_bench.sh
RTL_BENCH_LOG := $(LOGIC_DIR)/bench/bench.log
GATE_BENCH_LOG := $(LOGIC_DIR)/gates/bench.log
FLOW_DIR := build/flow
FLOW_SOURCES := $(wildcard flow/*) tekwake/flow.py rtl/dac_decoder.sv
FLOW_FIGURES := $(FLOW_DIR)/figures.txt
FLOW_NETLIST := $(FLOW_DIR)/results/ihp-sg13g2/dac_decoder/base/6_final.v
CELL_MODELS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)

.PHONY: logic logic-bench

logic: $(COSIM_PORTS) $(RTL_BENCH_LOG) $(FLOW_FIGURES) $(GATE_BENCH_LOG)

# Build the d_cosim library with Verilator
# vlnggen names its output after the first .v argument and exits 0 on failure,
# so the wrapper is linked under a .v name and the result is checked.
$(COSIM_LIBRARY): $(LOGIC_RTL)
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

# Run the Icarus bench on the RTL and keep its log once it passes
# The bench exits 0 after any number of failed checks, so the count is read here.
$(RTL_BENCH_LOG): rtl/dac_decoder.sv $(BENCH_SOURCES)
	@mkdir -p $(@D)
	sh tests/logic/run_bench.sh rtl/dac_decoder.sv $(@D) >$@.tmp
	@cat $@.tmp
	@grep -qx 'failures = 0' $@.tmp || { echo "the decoder bench failed on the RTL (see $@.tmp)"; exit 1; }
	@mv $@.tmp $@

# Route the decoder and keep its figures once they meet the rows
# The flow starts only after the RTL bench has passed, and the figures are
# checked here too, so that a failed flow stops make before the gate-level bench.
$(FLOW_FIGURES): $(FLOW_SOURCES) | $(RTL_BENCH_LOG)
	@mkdir -p $(@D)
	sh flow/run_flow.sh $(FLOW_DIR) >$@.tmp
	@cat $@.tmp
	@awk -F' = ' '$$1 == "violations" && $$2 + 0 == 0 { count++ } \
		$$1 ~ /_slack_ns$$/ && $$2 + 0 >= 0 { count++ } END { exit count != 3 }' $@.tmp \
		|| { echo "the routed decoder has violations or negative slack (see $@.tmp)"; exit 1; }
	@mv $@.tmp $@

# Run the Icarus bench on the routed netlist with the kit's cell models
$(GATE_BENCH_LOG): $(FLOW_FIGURES) $(BENCH_SOURCES)
	@mkdir -p $(@D)
	sh tests/logic/run_bench.sh $(FLOW_NETLIST) $(@D) $(CELL_MODELS) >$@.tmp
	@cat $@.tmp
	@grep -qx 'failures = 0' $@.tmp || { echo "the decoder bench failed on the routed netlist (see $@.tmp)"; exit 1; }
	@mv $@.tmp $@
