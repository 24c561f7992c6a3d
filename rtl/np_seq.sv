// Newpeak test sequencer
`timescale 1ns / 1ps

module np_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    output logic [3:0] sel,
    output logic       busy
);

    // Slot length and strobe width in clock cycles
    localparam int SLOT_BITS = 5;
    localparam int CODES = 4;

    logic [1:0] reset_pipe;
    logic       reset_n_sync;
    logic [1:0] enable_pipe;
    logic       enable;
    logic [SLOT_BITS + 1:0] count;
    logic [1:0] slot;
    logic       strobe;

    // Release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end
    assign reset_n_sync = reset_pipe[1];

    // Synchronise the tester's enable
    always_ff @(posedge clk or negedge reset_n_sync) begin
        if (!reset_n_sync)
            enable_pipe <= 2'b00;
        else
            enable_pipe <= {enable_pipe[0], test_en};
    end
    assign enable = enable_pipe[1];

    // Count through four slots
    always_ff @(posedge clk or negedge reset_n_sync) begin
        if (!reset_n_sync)
            count <= '0;
        else if (!enable)
            count <= '0;
        else
            count <= count + 1'b1;
    end

    assign slot = count[SLOT_BITS + 1:SLOT_BITS];
    assign strobe = ~count[SLOT_BITS - 1];

    // Drive one code a slot, high for the first half
    always_ff @(posedge clk or negedge reset_n_sync) begin
        if (!reset_n_sync) begin
            sel <= '0;
            busy <= 1'b0;
        end else if (!enable) begin
            sel <= '0;
            busy <= 1'b0;
        end else begin
            sel <= strobe ? (CODES'(1) << slot) : '0;
            busy <= 1'b1;
        end
    end

endmodule
