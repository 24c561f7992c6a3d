// Reference model of the test sequencer
`timescale 1ns / 1ps

package np_seq_ref;

    localparam int SLOT_CYCLES = 32;
    localparam int STROBE_CYCLES = 16;
    localparam int SLOTS = 4;
    localparam int BURST_CYCLES = SLOTS * SLOT_CYCLES;
    localparam int RELEASE_EDGES = 2;

    typedef struct packed {
        logic [1:0]  released;
        logic        sampled;
        logic        enabled;
        logic [15:0] cycle;
        logic [3:0]  sel;
        logic        busy;
    } state_t;

    // Held in reset: every output low
    function automatic state_t reset_state();
        state_t state;
        state = '0;
        return state;
    endfunction

    // Code of a slot: 1, 2, 4, 8
    function automatic logic [3:0] slot_code(int slot);
        case (slot)
            0: return 4'b0001;
            1: return 4'b0010;
            2: return 4'b0100;
            default: return 4'b1000;
        endcase
    endfunction

    // Advance one rising clock edge with rst_n high and test_en as sampled there.
    // The cycle count since the synchronised enable rose picks the slot and
    // whether its strobe is on.
    function automatic state_t step(state_t state, logic test_en);
        state_t next;
        int position;
        next = state;

        // Reset is released RELEASE_EDGES edges after rst_n rises
        if (state.released < RELEASE_EDGES) begin
            next = reset_state();
            next.released = state.released + 1;
            return next;
        end

        // Outputs follow the synchronised enable of the previous edges
        if (state.enabled) begin
            position = state.cycle % BURST_CYCLES;
            next.busy = 1'b1;
            if (position % SLOT_CYCLES < STROBE_CYCLES)
                next.sel = slot_code(position / SLOT_CYCLES);
            else
                next.sel = 4'b0000;
            next.cycle = (state.cycle + 1) % BURST_CYCLES;
        end else begin
            next.busy = 1'b0;
            next.sel = 4'b0000;
            next.cycle = '0;
        end

        // Synchronise test_en through two stages
        next.enabled = state.sampled;
        next.sampled = test_en;
        return next;
    endfunction

endpackage
