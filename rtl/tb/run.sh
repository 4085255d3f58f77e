#!/bin/sh
# Jerlo sequencer benches in Icarus
set -eu

out=${SIGNOFF_DIR:-build/seq}
mkdir -p "$out"

# Run one bench, failing on anything that vvp writes to stderr
# vvp reports some runtime errors there and still exits with 0.
run() {
    vvp -N "$1" 2> "$1.err" || { cat "$1.err" >&2; exit 1; }
    if [ -s "$1.err" ]; then
        cat "$1.err" >&2
        echo "seq: $1 wrote to stderr" >&2
        exit 1
    fi
}

# Run the self-checking bench
echo "seq: compiling the self-checking bench"
iverilog -g2012 -o "$out/jerlo_seq_tb.vvp" rtl/jerlo_seq.sv rtl/tb/jerlo_seq_tb.sv
echo "seq: running the self-checking bench"
run "$out/jerlo_seq_tb.vvp"

# Run the reset test
echo "seq: compiling the reset test"
iverilog -g2012 -o "$out/jerlo_seq_reset_tb.vvp" rtl/jerlo_seq.sv rtl/tb/jerlo_seq_reset_tb.sv
echo "seq: running the reset test"
run "$out/jerlo_seq_reset_tb.vvp"
