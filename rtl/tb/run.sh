#!/bin/sh
# Jerlo sequencer benches in Icarus
set -eu

out=${SIGNOFF_DIR:-build/seq}
mkdir -p "$out"

# Run the self-checking bench
echo "seq: compiling the self-checking bench"
iverilog -g2012 -o "$out/jerlo_seq_tb.vvp" rtl/jerlo_seq.sv rtl/tb/jerlo_seq_tb.sv
echo "seq: running the self-checking bench"
vvp -N "$out/jerlo_seq_tb.vvp"

# Run the reset test
echo "seq: compiling the reset test"
iverilog -g2012 -o "$out/jerlo_seq_reset_tb.vvp" rtl/jerlo_seq.sv rtl/tb/jerlo_seq_reset_tb.sv
echo "seq: running the reset test"
vvp -N "$out/jerlo_seq_reset_tb.vvp"
