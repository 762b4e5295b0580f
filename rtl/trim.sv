// ---------------------------------------------------------------------------
// trim.sv  carrier-leak trim sequencer and code search
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// ---------------------------------------------------------------------------
// Sequencer state
// ---------------------------------------------------------------------------
typedef struct packed {
    logic [2:0] state;
    logic [2:0] phase;
    logic [6:0] wait_count;
    logic [3:0] round;
    logic [2:0] bit_index;
    logic [7:0] held_i;
    logic [7:0] held_q;
    logic [1:0] check_group;
    logic [1:0] check_count;
    logic       check_pass;
    logic [7:0] code_i;
    logic [7:0] code_q;
    logic       sel_q;
    logic       det_en;
    logic       done;
    logic       trim_fail;
    logic       az;
    logic       chop;
    logic       latch;
} trim_state_t;

// ---------------------------------------------------------------------------
// trim_step  next state for one comparator decision
// ---------------------------------------------------------------------------
module trim_step (
    input  trim_state_t now,
    input  logic        start_edge,
    input  logic        above,
    output trim_state_t next
);

    localparam logic [6:0] WAIT_CLOCKS = 7'd80;
    localparam logic [2:0] LAST_PHASE  = 3'd6;
    localparam logic [3:0] LAST_ROUND  = 4'd10;
    localparam logic [7:0] MID_SCALE   = 8'd128;
    localparam logic [7:0] CHECK_STEP  = 8'd8;

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] WAIT   = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] CHECK  = 3'd3;
    localparam logic [2:0] HOLD   = 3'd4;

    // -----------------------------------------------------------------------
    // Search helpers
    // -----------------------------------------------------------------------
    function automatic logic [3:0] window_bits(input logic [3:0] round);
        case (round)
            4'd1, 4'd2: window_bits = 4'd8;
            4'd3:       window_bits = 4'd7;
            4'd4:       window_bits = 4'd6;
            4'd5:       window_bits = 4'd5;
            4'd6:       window_bits = 4'd4;
            default:    window_bits = 4'd3;
        endcase
    endfunction

    // Centre of the window about the held code, moved inside 0 to 255
    function automatic logic [7:0] first_trial(input logic [7:0] held, input logic [3:0] bits);
        logic [8:0] half;
        logic [8:0] top;
        half = 9'd1 << (bits - 4'd1);
        top  = 9'd256 - half;
        if ({1'b0, held} < half)     first_trial = half[7:0];
        else if ({1'b0, held} > top) first_trial = top[7:0];
        else                         first_trial = held;
    endfunction

    // Successive approximation: a decision above clears the trial bit
    function automatic logic [7:0] search_step(input logic [7:0] code, input logic [2:0] bit_index,
                                               input logic above);
        logic [7:0] next_bit;
        next_bit = 8'd1 << (bit_index - 3'd1);
        if (bit_index == 3'd0) search_step = code - {7'd0, above};
        else if (above)        search_step = code - next_bit;
        else                   search_step = code + next_bit;
    endfunction

    function automatic logic [7:0] midpoint(input logic [7:0] first, input logic [7:0] last);
        logic [8:0] sum;
        sum = {1'b0, first} + {1'b0, last} + 9'd1;
        midpoint = sum[8:1];
    endfunction

    // Within CHECK_STEP codes of 0 or 255
    function automatic logic near_rail(input logic [7:0] code);
        near_rail = (code <= CHECK_STEP) || (code >= 8'd255 - CHECK_STEP);
    endfunction

    // -----------------------------------------------------------------------
    // Next state
    // -----------------------------------------------------------------------
    logic [3:0] bits_now, bits_after;
    logic [7:0] step_i, step_q, final_i, final_q;
    logic       moved, group_pass, deciding;

    always @* begin
        next = now;

        bits_now   = window_bits(now.round);
        bits_after = window_bits(now.round + 4'd1);
        step_i     = search_step(now.code_i, now.bit_index, above);
        step_q     = search_step(now.code_q, now.bit_index, above);
        moved      = (now.code_i != now.held_i) || (step_q != now.held_q);
        group_pass = now.check_pass && (above == !now.check_group[0]);
        final_i    = now.code_i;
        final_q    = step_q;

        case (now.state)
            IDLE:
                if (start_edge) begin
                    next.state      = WAIT;
                    next.det_en     = 1'b1;
                    next.wait_count = 7'd0;
                end

            WAIT: begin
                next.wait_count = now.wait_count + 7'd1;
                if (now.wait_count == WAIT_CLOCKS - 7'd1) begin
                    next.state     = SEARCH;
                    next.phase     = 3'd0;
                    next.round     = 4'd1;
                    next.bit_index = 3'd7;
                    next.sel_q     = 1'b0;
                    next.held_i    = now.code_i;
                    next.held_q    = now.code_q;
                    next.code_i    = first_trial(now.code_i, 4'd8);
                end
            end

            SEARCH: begin
                next.phase = (now.phase == LAST_PHASE) ? 3'd0 : now.phase + 3'd1;
                if (now.phase == LAST_PHASE) begin
                    if (now.bit_index != 3'd0) begin
                        next.bit_index = now.bit_index - 3'd1;
                        if (now.sel_q) next.code_q = step_q;
                        else           next.code_i = step_i;
                    end else if (!now.sel_q) begin
                        // I pass done, Q pass over the same window width
                        next.code_i    = step_i;
                        next.code_q    = first_trial(now.code_q, bits_now);
                        next.sel_q     = 1'b1;
                        next.bit_index = bits_now[2:0] - 3'd1;
                    end else if ((bits_now == 4'd3 && !moved) || now.round == LAST_ROUND) begin
                        // Search over; a tenth round that still moves ends on its midpoint
                        if (moved) begin
                            final_i = midpoint(now.held_i, now.code_i);
                            final_q = midpoint(now.held_q, step_q);
                        end
                        next.held_i = final_i;
                        next.held_q = final_q;
                        next.sel_q  = 1'b0;
                        if (near_rail(final_i) || near_rail(final_q)) begin
                            next.state     = HOLD;
                            next.done      = 1'b1;
                            next.trim_fail = 1'b1;
                            next.det_en    = 1'b0;
                            next.code_i    = MID_SCALE;
                            next.code_q    = MID_SCALE;
                        end else begin
                            next.state       = CHECK;
                            next.check_group = 2'd0;
                            next.check_count = 2'd0;
                            next.check_pass  = 1'b1;
                            next.code_i      = final_i + CHECK_STEP;
                            next.code_q      = final_q;
                        end
                    end else begin
                        // Next round, I first, windows about the held codes
                        next.round     = now.round + 4'd1;
                        next.held_i    = now.code_i;
                        next.held_q    = step_q;
                        next.code_q    = step_q;
                        next.code_i    = first_trial(now.code_i, bits_after);
                        next.sel_q     = 1'b0;
                        next.bit_index = bits_after[2:0] - 3'd1;
                    end
                end
            end

            // Three decisions at +8 (all above) and three at -8 (all below),
            // I axis then Q axis
            CHECK: begin
                next.phase = (now.phase == LAST_PHASE) ? 3'd0 : now.phase + 3'd1;
                if (now.phase == LAST_PHASE) begin
                    next.check_pass  = group_pass;
                    next.check_count = now.check_count + 2'd1;
                    if (now.check_count == 2'd2) begin
                        next.check_count = 2'd0;
                        next.check_group = now.check_group + 2'd1;
                        case (now.check_group)
                            2'd0: next.code_i = now.held_i - CHECK_STEP;
                            2'd1: begin
                                next.code_i = now.held_i;
                                next.code_q = now.held_q + CHECK_STEP;
                                next.sel_q  = 1'b1;
                            end
                            2'd2: next.code_q = now.held_q - CHECK_STEP;
                            default: begin
                                next.state     = HOLD;
                                next.done      = 1'b1;
                                next.det_en    = 1'b0;
                                next.sel_q     = 1'b0;
                                next.trim_fail = !group_pass;
                                next.code_i    = group_pass ? now.held_i : MID_SCALE;
                                next.code_q    = group_pass ? now.held_q : MID_SCALE;
                            end
                        endcase
                    end
                end
            end

            default: ;
        endcase

        // Detector controls leave registers, decoded from the next phase
        deciding   = (next.state == SEARCH) || (next.state == CHECK);
        next.az    = deciding && (next.phase == 3'd2 || next.phase == 3'd3);
        next.chop  = deciding && (next.phase >= 3'd4);
        next.latch = deciding && (next.phase == LAST_PHASE);
    end

endmodule

// ---------------------------------------------------------------------------
// trim  trim logic top
// ---------------------------------------------------------------------------
module trim (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       CMP,
    output logic       DONE,
    output logic       TRIM_FAIL,
    output logic [7:0] CODE_I,
    output logic [7:0] CODE_Q,
    output logic       CHOP,
    output logic       SEL_Q,
    output logic       AZ,
    output logic       LATCH,
    output logic       DET_EN
);

    trim_state_t now, if_below, if_above;

    // -----------------------------------------------------------------------
    // Clock gate
    // -----------------------------------------------------------------------
    // Every register, the synchronizers included, runs on the gated clock,
    // so nothing toggles once DONE is set. Only RST_N opens the gate again.
    logic gated_clock;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (CLK),
        .GATE (~DONE),
        .GCLK (gated_clock)
    );
`else
    logic gate_open;

    always_latch
        if (!CLK) gate_open = ~DONE;

    assign gated_clock = CLK & gate_open;
`endif

    // -----------------------------------------------------------------------
    // Reset and START synchronizers
    // -----------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge gated_clock or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // The chain resets high, so a START already high at reset release is
    // not taken as a rising edge
    logic [2:0] start_sync;
    logic       start_edge;

    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) start_sync <= 3'b111;
        else          start_sync <= {start_sync[1:0], START};

    assign start_edge = start_sync[1] & ~start_sync[2];

    // -----------------------------------------------------------------------
    // Decision
    // -----------------------------------------------------------------------
    // CMP settles only half a clock before the edge that samples it, so the
    // next state is worked out for both decisions and CMP picks one.
    trim_step step_below (.now(now), .start_edge(start_edge), .above(1'b0), .next(if_below));
    trim_step step_above (.now(now), .start_edge(start_edge), .above(1'b1), .next(if_above));

    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) begin
            now        <= '0;
            now.held_i <= 8'd128;
            now.held_q <= 8'd128;
            now.code_i <= 8'd128;
            now.code_q <= 8'd128;
        end else begin
            now <= CMP ? if_above : if_below;
        end

    // -----------------------------------------------------------------------
    // Outputs, straight from registers
    // -----------------------------------------------------------------------
    assign DONE      = now.done;
    assign TRIM_FAIL = now.trim_fail;
    assign CODE_I    = now.code_i;
    assign CODE_Q    = now.code_q;
    assign CHOP      = now.chop;
    assign SEL_Q     = now.sel_q;
    assign AZ        = now.az;
    assign LATCH     = now.latch;
    assign DET_EN    = now.det_en;

endmodule
