// Jerlo sequencer testbench

`timescale 1ns / 1ps

module jerlo_seq_tb;

    localparam real PERIOD_NS = 2000.0;
    localparam int PULSE_CLOCKS = 256;
    localparam int WINDOW_CLOCKS = 32768;
    localparam int HALF_PERIOD_CLOCKS = 2048;
    localparam int WAIT_LIMIT = 40000;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n;
    logic test_en = 1'b0;
    logic gain_only = 1'b0;
    logic settle_host = 1'b0;
    wire  short, inj, settle, noise_win;

    integer failures = 0;
    integer cycle = 0;

    jerlo_seq dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .gain_only(gain_only),
        .settle_host(settle_host), .short(short), .inj(inj), .settle(settle),
        .noise_win(noise_win)
    );

    // Clock when enabled
    always begin
        #(PERIOD_NS / 2);
        if (clock_on) clk = !clk;
    end

    always @(posedge clk) cycle = cycle + 1;

    // Reference model
    // It counts clocks from the last change of short in place of the design's state machine.
    integer edges = 0;
    integer change_edge = -1;
    logic [1:0] test_seen = 2'b00;
    logic [1:0] gain_seen = 2'b00;
    logic model_short = 1'b0;
    logic model_gain = 1'b0;
    logic model_pulse, model_window, model_inj;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges = 0;
            change_edge = -1;
            test_seen = 2'b00;
            gain_seen = 2'b00;
            model_short = 1'b0;
            model_gain = 1'b0;
        end else begin
            edges = edges + 1;
            if (edges >= 3 && test_seen[1] != model_short) begin
                model_short = test_seen[1];
                change_edge = edges;
            end
            if (change_edge >= 0 && edges - change_edge == PULSE_CLOCKS && model_short)
                model_gain = gain_seen[1];
            if (edges >= 3) begin
                test_seen = {test_seen[0], test_en};
                gain_seen = {gain_seen[0], gain_only};
            end
        end
    end

    always_comb begin
        integer since, start;
        since = edges - change_edge;
        start = PULSE_CLOCKS + (model_gain ? 0 : WINDOW_CLOCKS);
        model_pulse = change_edge >= 0 && since < PULSE_CLOCKS;
        model_window = model_short && !model_gain && since >= PULSE_CLOCKS && since < start;
        model_inj = model_short && since >= start && ((since - start) / HALF_PERIOD_CLOCKS) % 2 == 1;
    end

    // Compare with the model between edges
    integer mismatches = 0;
    always @(negedge clk) begin
        if ({short, inj, noise_win, settle} !==
            {model_short, model_inj, model_window, model_pulse | settle_host}) begin
            mismatches = mismatches + 1;
            if (mismatches <= 10)
                $display("FAIL model: cycle %0d short %b/%b inj %b/%b noise_win %b/%b settle %b/%b",
                         cycle, short, model_short, inj, model_inj, noise_win, model_window,
                         settle, model_pulse | settle_host);
        end
    end

    // Record output edges by clock count
    integer short_rise, short_fall, settle_fall, window_rise, window_fall;
    integer inj_edges = 0;
    integer inj_last = 0;
    integer inj_first = 0;
    integer window_rises = 0;
    realtime settle_fall_time, inj_first_time;

    always @(posedge short) short_rise = cycle;
    always @(negedge short) short_fall = cycle;
    always @(negedge settle) begin
        settle_fall = cycle;
        settle_fall_time = $realtime;
    end
    always @(posedge noise_win) begin
        window_rise = cycle;
        window_rises = window_rises + 1;
    end
    always @(negedge noise_win) window_fall = cycle;
    always @(inj) if (rst_n) begin
        inj_edges = inj_edges + 1;
        if (inj_edges == 1) begin
            inj_first = cycle;
            inj_first_time = $realtime;
        end else if (inj && cycle - inj_last != HALF_PERIOD_CLOCKS) begin
            fail($sformatf("inj half period %0d clocks", cycle - inj_last));
        end else if (!inj && short && cycle - inj_last != HALF_PERIOD_CLOCKS) begin
            fail($sformatf("inj half period %0d clocks", cycle - inj_last));
        end
        inj_last = cycle;
    end

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL %s at cycle %0d", message, cycle);
    endtask

    task automatic check(input string name, input integer got, input integer want);
        if (got !== want) fail($sformatf("%s = %0d, expected %0d", name, got, want));
        else $display("ok   %s = %0d", name, got);
    endtask

    task automatic expect_outputs(input string name, input logic [3:0] want);
        if ({short, inj, noise_win, settle} !== want)
            fail($sformatf("%s: short inj noise_win settle = %b, expected %b", name,
                           {short, inj, noise_win, settle}, want));
        else $display("ok   %s", name);
    endtask

    // Wait for an output with a bound
    // A design that never gets there then fails its checks instead of hanging the bench.
    localparam int SHORT = 0;
    localparam int INJ = 1;
    localparam int NOISE_WIN = 2;

    function automatic logic output_bit(input integer which);
        case (which)
            SHORT: return short;
            INJ: return inj;
            default: return noise_win;
        endcase
    endfunction

    task automatic await(input integer which, input logic value);
        integer waited;
        waited = 0;
        while (output_bit(which) !== value && waited < WAIT_LIMIT) begin
            @(posedge clk);
            #1;
            waited = waited + 1;
        end
        if (output_bit(which) !== value)
            fail($sformatf("output %0d (short, inj, noise_win) never reached %b", which, value));
    endtask

    task automatic clocks(input integer count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        $display("jerlo_seq_tb: reset with the clock stopped");
        test_en = 1'b1;
        #1 rst_n = 1'b0;
        #100;
        expect_outputs("reset, no clock", 4'b0000);
        settle_host = 1'b1;
        #10;
        expect_outputs("reset, no clock, host settle", 4'b0001);
        settle_host = 1'b0;
        #10;
        expect_outputs("reset, no clock, host settle released", 4'b0000);

        $display("jerlo_seq_tb: reset with the clock running");
        clock_on = 1'b1;
        clocks(20);
        #1;
        expect_outputs("reset, clock running", 4'b0000);
        settle_host = 1'b1;
        #10;
        expect_outputs("reset, clock running, host settle", 4'b0001);
        settle_host = 1'b0;

        $display("jerlo_seq_tb: enter test mode with the noise window");
        @(negedge clk) rst_n = 1'b1;
        await(SHORT, 1'b1);
        await(INJ, 1'b1);
        check("settle pulse after short rises", settle_fall - short_rise, PULSE_CLOCKS);
        check("noise window start", window_rise - settle_fall, 0);
        check("noise window length", window_fall - window_rise, WINDOW_CLOCKS);
        check("first inj edge after the window", inj_first - window_fall, HALF_PERIOD_CLOCKS);
        clocks(4 * HALF_PERIOD_CLOCKS + 10);
        check("inj edges", inj_edges, 5);

        $display("jerlo_seq_tb: host settle with the clock stopped");
        clock_on = 1'b0;
        #(4 * PERIOD_NS);
        settle_host = 1'b1;
        #10;
        if (settle !== 1'b1) fail("host settle held off with the clock stopped");
        else $display("ok   host settle passes with the clock stopped");
        settle_host = 1'b0;
        #10;
        if (settle !== 1'b0) fail("settle stuck with the clock stopped");
        clock_on = 1'b1;
        clocks(10);

        $display("jerlo_seq_tb: leave test mode");
        @(negedge clk) test_en = 1'b0;
        await(SHORT, 1'b0);
        #1;
        if (inj !== 1'b0) fail("inj not low when short falls");
        clocks(PULSE_CLOCKS + 10);
        check("settle pulse after short falls", settle_fall - short_fall, PULSE_CLOCKS);
        clocks(HALF_PERIOD_CLOCKS * 3);
        expect_outputs("idle after leaving test mode", 4'b0000);

        $display("jerlo_seq_tb: enter test mode with gain_only");
        window_rises = 0;
        inj_edges = 0;
        @(negedge clk) begin
            gain_only = 1'b1;
            test_en = 1'b1;
        end
        await(SHORT, 1'b1);
        await(INJ, 1'b1);
        check("settle pulse after short rises", settle_fall - short_rise, PULSE_CLOCKS);
        check("noise windows with gain_only", window_rises, 0);
        check("first inj edge after settle falls", inj_first - settle_fall, HALF_PERIOD_CLOCKS);
        check("first inj edge after settle falls (ns)", integer'(inj_first_time - settle_fall_time), 4096000);
        clocks(3 * HALF_PERIOD_CLOCKS + 10);
        check("inj edges", inj_edges, 4);

        $display("jerlo_seq_tb: leave test mode inside the noise window");
        @(negedge clk) test_en = 1'b0;
        clocks(PULSE_CLOCKS + 10);
        @(negedge clk) begin
            gain_only = 1'b0;
            test_en = 1'b1;
        end
        await(NOISE_WIN, 1'b1);
        clocks(1000);
        @(negedge clk) test_en = 1'b0;
        await(SHORT, 1'b0);
        #1;
        if (noise_win !== 1'b0) fail("noise_win not low when short falls");
        clocks(PULSE_CLOCKS + 10);
        check("settle pulse after short falls in the window", settle_fall - short_fall, PULSE_CLOCKS);

        $display("jerlo_seq_tb: short toggled inside the settle pulse");
        @(negedge clk) test_en = 1'b1;
        await(SHORT, 1'b1);
        clocks(100);
        @(negedge clk) test_en = 1'b0;
        await(SHORT, 1'b0);
        clocks(PULSE_CLOCKS + 10);
        check("settle pulse restarted by the second change", settle_fall - short_fall, PULSE_CLOCKS);

        $display("jerlo_seq_tb: reset while inj toggles");
        inj_edges = 0;
        @(negedge clk) begin
            gain_only = 1'b1;
            test_en = 1'b1;
        end
        await(INJ, 1'b1);
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        #10;
        expect_outputs("reset asserted between clock edges", 4'b0000);
        clocks(10);
        expect_outputs("reset held with the clock running", 4'b0000);

        $display("jerlo_seq_tb: model comparison over %0d clocks", cycle);
        check("clocks that differ from the model", mismatches, 0);
        failures = failures + (mismatches != 0 ? 0 : 0);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #(200000.0 * PERIOD_NS);
        fail("time-out");
        $display("failures = %0d", failures);
        $fatal(1, "jerlo_seq_tb: time-out");
    end

endmodule
