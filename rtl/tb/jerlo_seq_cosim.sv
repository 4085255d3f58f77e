// Jerlo sequencer netlist for ngspice co-simulation

// Give the block a time unit
// d_cosim steps the Icarus model in ngspice's seconds, and without a timescale the model's
// default unit of 1 s rounds every event to zero.
`timescale 1ns / 10ps

// Restore the RTL's port order
// d_cosim joins its vectors to the ports in declaration order, and the routed netlist lists
// its ports alphabetically.
module jerlo_seq_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic gain_only,
    input  logic settle_host,
    output logic short,
    output logic inj,
    output logic settle,
    output logic noise_win
);
    jerlo_seq routed (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .gain_only(gain_only), .settle_host(settle_host),
        .short(short), .inj(inj), .settle(settle), .noise_win(noise_win)
    );
endmodule
