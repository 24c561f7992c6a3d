// Reset test of the test sequencer
`timescale 1ns / 1ps

module np_seq_reset_tb;

    localparam real PERIOD = 500.0;
    localparam int CLOCK_MODES = 5;
    localparam int ENABLE_MODES = 4;
    localparam int CASES = CLOCK_MODES * ENABLE_MODES * 2;
    localparam int RESET_SAMPLES = 4;
    localparam int RUN_SAMPLES = 300;

    // Levels held during reset: unknown, floating, low, high; clk also runs
    localparam logic [3:0] HELD = 4'b10zx;
    localparam int CLOCK_RUNS = 4;

    logic clock = 1'b0;
    logic running = 1'b0;
    logic released = 1'b0;
    logic inverted = 1'b0;
    logic rst_n = 1'bx;

    int unknown_outputs = 0;
    int checked_samples = 0;

    always #(PERIOD / 2.0) clock = ~clock;

    wire [3:0] sel [CASES];
    wire busy [CASES];

    // Give each case its own sequencer, so that every register starts unknown
    genvar index;
    generate
        for (index = 0; index < CASES; index++) begin : cases
            localparam int CLOCK_MODE = index % CLOCK_MODES;
            localparam int ENABLE_MODE = (index / CLOCK_MODES) % ENABLE_MODES;
            localparam logic ENABLE_AFTER = index / (CLOCK_MODES * ENABLE_MODES);

            wire clk = running ? clock : (CLOCK_MODE == CLOCK_RUNS ? clock : HELD[CLOCK_MODE % 4]);
            wire test_en = released ? (ENABLE_AFTER ^ inverted) : HELD[ENABLE_MODE];

            np_seq dut (
                .clk     (clk),
                .rst_n   (rst_n),
                .test_en (test_en),
                .sel     (sel[index]),
                .busy    (busy[index])
            );
        end
    endgenerate

    // Count the bits of sel and busy that are x or z, over every case
    task automatic sample();
        logic [4:0] outputs;
        for (int i = 0; i < CASES; i++) begin
            outputs = {busy[i], sel[i]};
            for (int bit_index = 0; bit_index < 5; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    unknown_outputs++;
            checked_samples++;
        end
    endtask

    initial begin
        // Assert reset from an unknown level
        $display("np_seq_reset_tb: %0d cases, reset asserted", CASES);
        #(100.0);
        rst_n = 1'b0;
        repeat (RESET_SAMPLES) begin
            @(posedge clock);
            #(PERIOD * 0.3);
            sample();
        end

        // Run the clock, set test_en and release reset mid-cycle; invert test_en halfway
        @(negedge clock);
        #(10.0);
        running = 1'b1;
        released = 1'b1;
        @(posedge clock);
        #(217.0);
        rst_n = 1'b1;
        $display("np_seq_reset_tb: reset released");

        repeat (RUN_SAMPLES) begin
            @(posedge clock);
            #(PERIOD * 0.8);
            sample();
            if (checked_samples == CASES * (RESET_SAMPLES + RUN_SAMPLES / 2))
                inverted = 1'b1;
        end

        if (checked_samples != CASES * (RESET_SAMPLES + RUN_SAMPLES)) begin
            $display("np_seq_reset_tb: %0d samples taken", checked_samples);
            $fatal(1);
        end
        $display("checked_samples = %0d", checked_samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a run that does not reach its end
    initial begin
        #(2.0 * (RESET_SAMPLES + RUN_SAMPLES + 10) * PERIOD);
        $display("np_seq_reset_tb: did not finish");
        $fatal(1);
    end

endmodule
