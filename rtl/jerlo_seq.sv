// Jerlo test-mode sequencer

module jerlo_seq (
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

    localparam int PULSE_CLOCKS = 256;
    localparam int WINDOW_CLOCKS = 32768;
    localparam int HALF_PERIOD_CLOCKS = 2048;

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        PULSE  = 2'd1,
        WINDOW = 2'd2,
        TOGGLE = 2'd3
    } state_t;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] test_sync;
    logic [1:0] gain_sync;
    logic       test_req;
    logic       gain_req;
    state_t     state;
    logic [14:0] count;
    logic       pulse;

    // Release reset on a clock edge
    // Assertion stays asynchronous so that the outputs fall with no clock running.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise tester inputs
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_sync <= 2'b00;
            gain_sync <= 2'b00;
        end else begin
            test_sync <= {test_sync[0], test_en};
            gain_sync <= {gain_sync[0], gain_only};
        end
    end

    assign test_req = test_sync[1];
    assign gain_req = gain_sync[1];

    // Sequence short, settle pulse, noise window and injection
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            count     <= '0;
            short     <= 1'b0;
            pulse     <= 1'b0;
            noise_win <= 1'b0;
            inj       <= 1'b0;
        end else if (test_req != short) begin
            state     <= PULSE;
            count     <= '0;
            short     <= test_req;
            pulse     <= 1'b1;
            noise_win <= 1'b0;
            inj       <= 1'b0;
        end else begin
            count <= count + 1'b1;
            case (state)
                PULSE:
                    if (count == PULSE_CLOCKS - 1) begin
                        count <= '0;
                        pulse <= 1'b0;
                        if (!short) begin
                            state <= IDLE;
                        end else if (gain_req) begin
                            state <= TOGGLE;
                        end else begin
                            state     <= WINDOW;
                            noise_win <= 1'b1;
                        end
                    end
                WINDOW:
                    if (count == WINDOW_CLOCKS - 1) begin
                        count     <= '0;
                        state     <= TOGGLE;
                        noise_win <= 1'b0;
                    end
                TOGGLE:
                    if (count == HALF_PERIOD_CLOCKS - 1) begin
                        count <= '0;
                        inj   <= !inj;
                    end
                default:
                    count <= '0;
            endcase
        end
    end

    // Merge the host's settle without a clock
    assign settle = settle_host | pulse;

endmodule
