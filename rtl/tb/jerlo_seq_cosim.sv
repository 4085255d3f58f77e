// Jerlo sequencer for ngspice co-simulation

// Give the block a time unit
// d_cosim steps the Icarus model in ngspice's seconds, and without a timescale the model's
// default unit of 1 s rounds every event to zero.
`timescale 1ns / 1ps
`include "rtl/jerlo_seq.sv"
