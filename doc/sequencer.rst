Test-mode sequencer
===================

The sequencer (rtl/jerlo_seq.sv) runs the channel's production test from one clock. When test_en
is asserted it raises short, which ties both inputs to VCM, and starts a settle pulse. After the
pulse it holds noise_win high for the noise window, and then toggles inj, which swings the test
capacitor's far plate between VCM and VTEST. When test_en is released, inj and short return low
and another settle pulse follows. The block is synthesised onto sg13g2_stdcell and is routed by
the kit's own OpenROAD flow.

Ports
-----

======================  =========  ======================================================
Port                    Direction  Function
======================  =========  ======================================================
clk                     input      tester clock, 32.768 kHz to 500 kHz
rst_n                   input      asynchronous reset, active low
test_en                 input      test mode request from the tester
gain_only               input      skip the noise window
settle_host             input      the host's settle request
short                   output     inputs tied to VCM
inj                     output     test step, toggling
settle                  output     settle_host OR the sequencer's own pulse
noise_win               output     noise window, for the tester
vdd, vss                supply     in the SPICE netlist ip/jerlo_seq.spice only
======================  =========  ======================================================

Sequence
--------

Every change of short, rising or falling, starts a settle pulse of 256 clocks. The noise window
follows the pulse after the rise and lasts 2^15 clocks (1 s at 32.768 kHz). The first inj edge
comes 2^11 clocks after the window ends, and inj then toggles every 2^11 clocks (62.5 ms at
32.768 kHz). With gain_only high the window is skipped, so at a 500 kHz clock the first inj edge
comes 4.096 ms after settle is released. A change of test_en during the pulse or the window
changes short at once and restarts the pulse.

======================================  ==============  =================  ==============
Interval                                Clocks          at 32.768 kHz      at 500 kHz
======================================  ==============  =================  ==============
test_en to short                        2 to 3          61 to 92 us        4 to 6 us
settle pulse                            256             7.8 ms             512 us
noise window                            32768           1 s                65.5 ms
end of pulse or window to first inj     2048            62.5 ms            4.096 ms
inj half period                         2048            62.5 ms            4.096 ms
======================================  ==============  =================  ==============

Reset and synchronisation
-------------------------

rst_n clears every register at once, without a clock, so short, inj, noise_win and the
sequencer's pulse are low in reset. Its release is synchronised by two flip-flops, and the rest
of the block leaves reset on the second clock edge after rst_n rises. test_en and gain_only come
from the tester without a timing relation to clk, so each passes through a two-stage
synchroniser. gain_only is read once, when the pulse after the rise of short ends.

settle is the OR of settle_host and a registered pulse, in one gate and without a clock. The
host's settle therefore passes in reset and with the clock stopped, and a product with no tester
and no clock is never held in settle. The channel's own settle control adds a precharge and hold
at every change of short, so a reset that drops short is settled as well.

Verification
------------

The self-checking testbench (rtl/tb/jerlo_seq_tb.sv) compares every output on every clock with
a reference model that counts clocks from the last change of short. It also measures the reset
state with the clock stopped and running, the pulse after each change of short, the window
length, the inj half period, the gain_only skip (4.096 ms at 500 kHz), the host's settle with
the clock stopped, an exit inside the window, a second change inside the pulse and a reset while
inj toggles. The reset test (rtl/tb/jerlo_seq_reset_tb.sv) counts outputs that are unknown (X or
Z) in reset with no clock, in reset with the clock running and for 3000 clocks after release.
Both run in Icarus with `make seq` or as the command bench seq, which prints failures and
reset_unknowns.

The planted fault tests/faults/short_window_counter.patch makes the shared counter one bit
short, so the window never ends. The testbench reports failures = 5 on it.

`make seq-gates` runs the same testbench and the reset test on the routed netlist with the
kit's Verilog cells and records them in doc/runs/seq_gates.txt (failures = 0 over 62666 clocks,
reset_unknowns = 0).

Flow
----

flow/run.sh runs OpenROAD-flow-scripts on the ihp-sg13g2 platform in build/flow (or in
$SIGNOFF_DIR as the command bench flow), with flow/config.mk and flow/constraint.sdc. It then
times the routed block with its extracted parasitics at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners, each in an OpenROAD session of its own, and prints
setup_slack_ns, hold_slack_ns (the worst over both corners) and route_violations. A missing
report, a tool warning in a timing run, or any max slew, capacitance or fanout violation makes
the bench fail.

The block is constrained at 50 MHz, 40 times the fastest tester clock, so that every path is
still a real check at the slow corner. Inputs and outputs are budgeted at 20 % of the period,
rst_n is a false path because its release is resynchronised, and every corner is derated by 5 %
(set_timing_derate -late 1.05 and -early 0.95). The flow repairs at both corners, builds the
clock tree within the Liberty fanout of 8 (clusters of 8, buffers every 100 um), repairs timing
after the tree and routes on tracks at the cells' own pitches. Decap cells are left out of the
fill.

=====================  ==========  ==========
Figure                 Value       Limit
=====================  ==========  ==========
setup_slack_ns         10.91       at least 0
hold_slack_ns          0.075       at least 0
route_violations       0           0
=====================  ==========  ==========

These figures come from `signoff sim signoff/jerlo.toml flow`, which routed the block in 72 s
and finished in 73 s on two cores. The worst setup slack is at the slow corner and the worst
hold slack at the fast corner.

SPICE netlist
-------------

`make seq-netlist` runs the flow, writes the routed netlist with its supply pins and without
fill cells from OpenROAD, and passes it to Yosys, which writes ip/jerlo_seq.spice with
write_spice. The kit's cells are read as blackboxes whose ports follow the kit's SPICE
subcircuits (jerlo.stdcell_stubs), and a wrapper (flow/jerlo_seq_ports.v) puts vdd and vss first.
jerlo.wire_caps then loads every net with its wire capacitance from the flow's SPEF, as a
cparasitic to vss. The netlist holds 134 cells, 28 of them flip-flops, and 139 wire loads. The
kit's cell SPICE comes in through the [spice] include of signoff/jerlo.toml.

The block deck benches/seq_cells.sp runs the netlist in ngspice at 500 kHz, with the clock
through 1 kOhm and 20 ns edges, the other inputs through 1 kOhm, and each output loaded with the
channel gates it drives. It prints the delay from test_en to short, the start of the settle pulse
against short, the host's settle through the OR gate in reset, the highest output level in reset
and the supply current over one idle clock period and one counting period. The deck sets
trtol=1, without which the kit's flip-flop took data on a falling clock edge.

=================  ======  ======
Figure             tt      fast
=================  ======  ======
short_delay_us     5.002   5.001
pulse_start_ns     -0.005  -0.002
host_delay_ns      0.84    0.51
reset_high_mv      0.004   0.008
idle_ua            0.83    1.31
count_ua           0.82    1.39
run time           168 s   170 s
=================  ======  ======

These figures come from `make seq-cells CORNER=tt` and `CORNER=fast` (doc/runs/seq_cells_tt.txt
and seq_cells_fast.txt), a 22 us transient with one ngspice thread. At slow every one of the 17
tries of jerlo.spicerun stopped with "timestep too small" at a clock edge between 2 and 12 us,
in 1210 s in all (see the failure record), so the deck has no figures at slow. The deck covers
11 clock periods only, because each period costs about 15 s of CPU, so the 7 ms that reach the
first inj edge would take about 15 hours at each corner. The settle pulse and the inj timing are
therefore checked in Icarus and in the co-simulation below.

Co-simulation
-------------

A transient of the whole channel must see the sequencer act, and the netlist in transistors is
out of reach there. The routed netlist itself (ip/jerlo_seq.v, written by `make seq-netlist`
beside the SPICE view) therefore runs on the kit's Verilog cells in Icarus inside ngspice
(d_cosim with ivlng), and each output reaches the channel through a kit buffer (sg13g2_buf_1) in
transistors, as the netlist's own outputs end in sg13g2_buf_1. rtl/tb/cosim.sh compiles it into
the run folder with a wrapper (rtl/tb/jerlo_seq_cosim.sv) that gives it a time unit and the
RTL's port order, because d_cosim joins its vectors to the ports in the order in which they are
declared and the routed netlist declares them alphabetically. Icarus leaves out the cells'
specify delays, so the netlist runs as zero-delay logic. The inputs are thresholded at vdd/2 by
adc_bridge.

The block deck benches/seq_cosim.sp clocks it through 1 kOhm with 20 ns edges, with the same
stimulus and loads as seq_cells, and prints short_delay_us, pulse_us and inj_delay_ms.

=======  ==============  ========  ============
Corner   short_delay_us  pulse_us  inj_delay_ms
=======  ==============  ========  ============
tt       5.006           512       4.096
slow     5.006           512       4.096
fast     5.006           512       4.096
=======  ==============  ========  ============

These figures come from `make seq-cosim` at each corner (doc/runs/seq_cosim_tt.txt and the
others), a 7 ms transient with one ngspice thread, about 40 s each.

The channel's test-mode bench (tstep) runs the same compiled netlist with gain_only high and
takes its clock at 500 kHz from a digital oscillator (d_osc), not through an analog edge. With
the channel in the deck an analog clock cost about 30 time points a period at about 18 ms of
CPU each, about half an hour a corner, while digital clock events leave the analog steps
to the channel. The bench finds the first inj edge and the settle release from the sequencer's
outputs at the channel's ports, and prints them with the step error.
