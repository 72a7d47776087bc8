#!/bin/sh
# Decoder bench in Icarus

set -eu

rtl=${1:-rtl/dac_decoder.sv}
out=${2:-build/logic/bench}

# Compile the bench
echo "compiling dac_decoder_tb against $rtl"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/dac_decoder_tb.vvp" -s dac_decoder_tb tests/logic/dac_decoder_tb.sv "$rtl"

# Run it
echo "running dac_decoder_tb"
vvp -n "$out/dac_decoder_tb.vvp"
