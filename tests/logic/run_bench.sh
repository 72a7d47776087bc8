#!/bin/sh
# Decoder bench in Icarus

set -eu

design=${1:-rtl/dac_decoder.sv}
out=${2:-build/logic/bench}
if [ $# -gt 2 ]; then
    shift 2
else
    set --
fi
mkdir -p "$out"

# Compile the bench on the RTL
if [ $# -eq 0 ]; then
    echo "compiling dac_decoder_tb against $design"
    iverilog -g2012 -Wall -o "$out/dac_decoder_tb.vvp" -s dac_decoder_tb tests/logic/dac_decoder_tb.sv "$design"

# Compile it on a netlist with the cell models
# Icarus prints a line for each timing path of the kit's models that it cannot
# take, so the messages go to a log that is shown only when the compile fails.
else
    echo "compiling dac_decoder_tb against $design with the cell models $*"
    iverilog -g2012 -Wall -o "$out/dac_decoder_tb.vvp" -s dac_decoder_tb tests/logic/dac_decoder_tb.sv "$design" "$@" \
        >"$out/compile.log" 2>&1 || { cat "$out/compile.log"; exit 1; }
fi

# Run it
echo "running dac_decoder_tb"
vvp -n "$out/dac_decoder_tb.vvp"
