// Self-checking testbench of the test sequencer
`timescale 1ns / 1ps

module np_seq_tb;
    import np_seq_ref::*;

    localparam real PERIOD = 500.0;
    localparam real STROBE_NS = STROBE_CYCLES * PERIOD;
    localparam real SLOT_NS = SLOT_CYCLES * PERIOD;

    // A test_en change this close to a rising edge may be taken at that edge or the next
    localparam real EDGE_WINDOW = 1.0;

    // Compare this long after each rising edge, once gate delays have settled
    localparam real COMPARE_AFTER = 400.0;

    // Strobe times are exact in RTL; gate models add unit delays
    localparam real TIME_TOLERANCE = 1.0;

    localparam int MAX_CANDIDATES = 4;
    localparam int MAX_REPORTS = 20;
    localparam int MIN_CYCLES = 18000;
    localparam int RANDOM_STEPS = 400;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    wire [3:0] sel;
    wire busy;

    np_seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .sel     (sel),
        .busy    (busy)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // Last change of test_en, for edges that it lands near
    real te_change_time = -1.0e9;
    logic te_before_change = 1'b0;

    // Model states that the DUT may follow after edge-near changes
    state_t candidates [MAX_CANDIDATES];
    int candidate_count = 1;

    int failures = 0;
    int checked_cycles = 0;
    int reports = 0;
    integer seed = 20261223;

    initial candidates[0] = reset_state();

    // ---- Reference model ----

    // States gathered for the next list of candidates. Icarus takes no
    // unpacked array as a task argument, so the tasks below work on these.
    state_t staged [MAX_CANDIDATES];
    int staged_count = 0;

    // Add a state unless an equal one is staged
    task automatic stage(input state_t state);
        for (int i = 0; i < staged_count; i++)
            if (staged[i] == state)
                return;
        if (staged_count == MAX_CANDIDATES) begin
            $display("np_seq_tb: more than %0d model states at %0.1f ns", MAX_CANDIDATES, $realtime);
            $fatal(1);
        end
        staged[staged_count] = state;
        staged_count++;
    endtask

    // Make the staged states the candidates
    task automatic adopt();
        for (int i = 0; i < staged_count; i++)
            candidates[i] = staged[i];
        candidate_count = staged_count;
    endtask

    // Step every candidate at each edge, once any edge-near change has landed
    always @(posedge clk) begin : model_step
        real edge_time;
        logic late_value;

        edge_time = $realtime;
        #(EDGE_WINDOW);
        staged_count = 0;
        if (rst_n !== 1'b1) begin
            stage(reset_state());
        end else if (te_change_time > edge_time - EDGE_WINDOW) begin
            late_value = test_en;
            for (int i = 0; i < candidate_count; i++) begin
                stage(step(candidates[i], te_before_change));
                stage(step(candidates[i], late_value));
            end
        end else begin
            for (int i = 0; i < candidate_count; i++)
                stage(step(candidates[i], test_en));
        end
        adopt();
    end

    // Clear the model with the asynchronous reset
    always @(negedge rst_n) begin
        candidates[0] = reset_state();
        candidate_count = 1;
    end

    // ---- Cycle comparison ----

    always @(posedge clk) begin : compare
        state_t candidate;

        #(COMPARE_AFTER);
        staged_count = 0;
        // Copy each state out first: Icarus cannot select a member of an array element
        for (int i = 0; i < candidate_count; i++) begin
            candidate = candidates[i];
            if (candidate.sel === sel && candidate.busy === busy)
                stage(candidate);
        end
        checked_cycles++;
        if (staged_count == 0) begin
            failures++;
            if (reports < MAX_REPORTS) begin
                candidate = candidates[0];
                $display("np_seq_tb: mismatch at %0.1f ns: sel %b busy %b, model sel %b busy %b",
                         $realtime, sel, busy, candidate.sel, candidate.busy);
                reports++;
            end
        end else begin
            adopt();
        end
    end

    // ---- Strobe monitor ----
    // During a steady burst each strobe is one code, 16 cycles long, the next
    // code starting 32 cycles after it, and busy stays high.

    logic steady = 1'b0;
    real strobe_start = -1.0;
    logic [3:0] strobe_code = 4'b0000;
    int strobes_seen = 0;
    int strobes_checked = 0;

    task automatic strobe_error(input string what);
        failures++;
        if (reports < MAX_REPORTS) begin
            $display("np_seq_tb: strobe at %0.1f ns: %s", $realtime, what);
            reports++;
        end
    endtask

    function automatic logic [3:0] next_code(logic [3:0] code);
        return code == 4'b1000 ? 4'b0001 : code << 1;
    endfunction

    always @(sel) begin
        if (steady) begin
            if (sel !== 4'b0000 && strobe_code !== 4'b0000 && $realtime - strobe_start < STROBE_NS - TIME_TOLERANCE)
                strobe_error($sformatf("sel moved from %b to %b within a strobe", strobe_code, sel));
            else if (sel !== 4'b0000) begin
                if (!$onehot(sel))
                    strobe_error($sformatf("code %b is not one bit", sel));
                if (strobes_seen == 0 && sel !== 4'b0001)
                    strobe_error($sformatf("first code %b, not 0001", sel));
                if (strobes_seen > 0) begin
                    if (sel !== next_code(strobe_code))
                        strobe_error($sformatf("code %b after %b", sel, strobe_code));
                    if ($realtime - strobe_start < SLOT_NS - TIME_TOLERANCE ||
                        $realtime - strobe_start > SLOT_NS + TIME_TOLERANCE)
                        strobe_error($sformatf("spacing %0.1f ns", $realtime - strobe_start));
                end
                strobe_start = $realtime;
                strobe_code = sel;
                strobes_seen++;
            end else if (strobe_code !== 4'b0000) begin
                if ($realtime - strobe_start < STROBE_NS - TIME_TOLERANCE ||
                    $realtime - strobe_start > STROBE_NS + TIME_TOLERANCE)
                    strobe_error($sformatf("code %b lasted %0.1f ns", strobe_code, $realtime - strobe_start));
                strobes_checked++;
            end
        end
    end

    always @(busy)
        if (steady && strobes_seen > 0 && busy !== 1'b1)
            strobe_error("busy fell during a burst");

    // Watch a steady run of whole bursts from a quiet start
    task automatic steady_bursts(input int bursts);
        int checked_before;
        checked_before = strobes_checked;
        strobes_seen = 0;
        strobe_code = 4'b0000;
        steady = 1'b1;
        set_enable(1'b1, 100.0);
        repeat (bursts * BURST_CYCLES - 4) @(posedge clk);
        #(PERIOD / 2.0);
        steady = 1'b0;
        if (strobes_checked - checked_before != bursts * SLOTS)
            strobe_error($sformatf("%0d whole strobes in %0d bursts", strobes_checked - checked_before, bursts));
    endtask

    // ---- Stimulus ----

    // Move to a time relative to the next rising edge: before it (positive), after it (negative)
    task automatic near_edge(input real before_edge);
        @(posedge clk);
        if (before_edge > 0.0)
            #(PERIOD - before_edge);
        else if (before_edge == 0.0)
            #(PERIOD);
        else
            #(-before_edge);
    endtask

    task automatic set_enable(input logic value, input real before_edge);
        near_edge(before_edge);
        te_before_change = test_en;
        te_change_time = $realtime;
        test_en = value;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Assert and release the reset in the middle of a cycle
    task automatic pulse_reset(input int length);
        near_edge(-123.0);
        rst_n = 1'b0;
        cycles(length);
        near_edge(-217.0);
        rst_n = 1'b1;
    endtask

    // Offsets from a rising edge in ns: far, just outside the window, inside it, on it
    real offsets [10] = '{100.0, 2.0, 0.5, 0.01, 0.0, -0.01, -0.5, -2.0, -100.0, 249.0};

    initial begin : stimulus
        int hold;
        int pick;

        $display("np_seq_tb: reset");
        cycles(3);
        near_edge(-217.0);
        rst_n = 1'b1;
        cycles(4);

        $display("np_seq_tb: three steady bursts");
        steady_bursts(3);
        set_enable(1'b0, 100.0);
        cycles(10);

        $display("np_seq_tb: test_en falls within a strobe and within a gap");
        set_enable(1'b1, 100.0);
        cycles(SLOT_CYCLES + 5);
        set_enable(1'b0, 37.0);
        cycles(20);
        set_enable(1'b1, 100.0);
        cycles(2 * SLOT_CYCLES + STROBE_CYCLES + 6);
        set_enable(1'b0, 180.0);
        cycles(20);

        $display("np_seq_tb: reset within a burst");
        set_enable(1'b1, 100.0);
        cycles(SLOT_CYCLES + 7);
        pulse_reset(2);
        cycles(BURST_CYCLES + 10);
        near_edge(-60.0);
        rst_n = 1'b0;
        set_enable(1'b0, 100.0);
        cycles(3);
        near_edge(-200.0);
        rst_n = 1'b1;
        cycles(10);

        $display("np_seq_tb: test_en near the clock edges");
        foreach (offsets[i]) begin
            set_enable(1'b1, offsets[i]);
            cycles(STROBE_CYCLES + 3 + i);
            set_enable(1'b0, offsets[i]);
            cycles(8);
            set_enable(1'b1, offsets[(i + 3) % 10]);
            cycles(SLOT_CYCLES + STROBE_CYCLES);
            set_enable(1'b0, offsets[i]);
            cycles(6);
        end

        $display("np_seq_tb: short test_en pulses");
        for (int length = 1; length <= 4; length++) begin
            set_enable(1'b1, 100.0);
            cycles(length - 1);
            set_enable(1'b0, 100.0);
            cycles(8);
        end
        near_edge(300.0);
        test_en = 1'b1;
        #(100.0);
        test_en = 1'b0;
        cycles(8);

        $display("np_seq_tb: %0d random steps, seed %0d", RANDOM_STEPS, seed);
        for (int i = 0; i < RANDOM_STEPS; i++) begin
            pick = $unsigned($random(seed)) % 10;
            hold = ($unsigned($random(seed)) % 4 == 0) ? 1 + $unsigned($random(seed)) % BURST_CYCLES * 2
                                                      : 1 + $unsigned($random(seed)) % 24;
            if ($unsigned($random(seed)) % 16 == 0)
                pulse_reset(1 + $unsigned($random(seed)) % 3);
            set_enable(~test_en, offsets[pick]);
            cycles(hold);
        end
        set_enable(1'b0, 100.0);
        cycles(10);

        $display("np_seq_tb: two steady bursts after the random steps");
        steady_bursts(2);
        set_enable(1'b0, 100.0);
        cycles(10);

        if (checked_cycles < MIN_CYCLES) begin
            $display("np_seq_tb: only %0d cycles compared", checked_cycles);
            $fatal(1);
        end
        $display("checked_cycles = %0d", checked_cycles);
        $display("strobes_checked = %0d", strobes_checked);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that does not reach its end
    initial begin
        #(200000.0 * PERIOD);
        $display("np_seq_tb: stimulus did not finish");
        $fatal(1);
    end

endmodule
