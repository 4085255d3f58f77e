#!/bin/sh
# Jerlo sequencer netlist compiled for co-simulation
set -eu

cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
out=${SIGNOFF_DIR:-build/seq_cosim}
mkdir -p "$out"

# Compile the routed netlist on the kit's Verilog cells
# Without -gspecify Icarus leaves out the cells' specify delays, so the netlist runs as zero-delay
# logic. It still warns about every edge-sensitive ifnone path that it parses.
echo "cosim: compiling ip/jerlo_seq.v on the kit's cells into $out/jerlo_seq"
iverilog -g2012 -s jerlo_seq_cosim -o "$out/jerlo_seq" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
    ip/jerlo_seq.v rtl/tb/jerlo_seq_cosim.sv 2> "$out/iverilog.log" || {
    cat "$out/iverilog.log" >&2
    exit 1
}
echo "cosim: compiled, $(grep -c 'sorry: ifnone' "$out/iverilog.log" || true) ifnone warnings"
