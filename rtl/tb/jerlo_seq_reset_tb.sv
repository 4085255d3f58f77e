// Jerlo sequencer reset test

`timescale 1ns / 1ps

module jerlo_seq_reset_tb;

    localparam real PERIOD_NS = 2000.0;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n;
    logic test_en = 1'b1;
    logic gain_only = 1'b1;
    logic settle_host = 1'b0;
    wire  short, inj, settle, noise_win;

    integer unknowns = 0;

    jerlo_seq dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .gain_only(gain_only),
        .settle_host(settle_host), .short(short), .inj(inj), .settle(settle),
        .noise_win(noise_win)
    );

    always begin
        #(PERIOD_NS / 2);
        if (clock_on) clk = !clk;
    end

    task automatic sample(input string phase);
        // Icarus 13 takes every concatenation as unknown in $isunknown, so test the reduction instead.
        if ((^{short, inj, settle, noise_win}) === 1'bx) begin
            unknowns = unknowns + 1;
            if (unknowns <= 10) $display("FAIL %s: short inj settle noise_win = %b %b %b %b", phase, short, inj,
                     settle, noise_win);
        end
    endtask

    initial begin
        // Assert reset with no clock
        $display("jerlo_seq_reset_tb: reset with the clock stopped");
        #1 rst_n = 1'b0;
        #10 sample("reset, no clock");
        settle_host = 1'b1;
        #10 sample("reset, no clock, host settle");
        settle_host = 1'b0;
        #10 sample("reset, no clock, host settle released");

        // Run the clock in reset
        $display("jerlo_seq_reset_tb: reset with the clock running");
        clock_on = 1'b1;
        repeat (20) begin
            @(negedge clk);
            sample("reset, clock running");
        end

        // Release reset in test mode
        $display("jerlo_seq_reset_tb: reset released");
        rst_n = 1'b1;
        repeat (3000) begin
            @(negedge clk);
            sample("after reset");
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
