// ============================================================================
// freq_counter.sv   test-mode counter of div4 cycles
// ============================================================================

module freq_counter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        test_en,
    input  logic [1:0]  window,
    input  logic        clk_div,
    output logic [19:0] count,
    output logic        done
);

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] rst_ref_sync;
    logic [1:0] rst_div_sync;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) rst_ref_sync <= 2'b00;
        else        rst_ref_sync <= {rst_ref_sync[0], 1'b1};

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) rst_div_sync <= 2'b00;
        else        rst_div_sync <= {rst_div_sync[0], 1'b1};

    wire rst_ref_n = rst_ref_sync[1];
    wire rst_div_n = rst_div_sync[1];

    // ------------------------------------------------------------------------
    // Window control (clk_ref)
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {IDLE, ARM, GATE, STOP, DONE} state_t;

    state_t      state;
    logic        test_en_q;
    logic [13:0] window_left;
    logic        gate;
    logic        clear;

    logic [19:0] fast_count;

    wire start = test_en && !test_en_q;

    function automatic logic [13:0] window_last(input logic [1:0] code);
        case (code)
            2'd0:    return 14'd3;
            2'd1:    return 14'd63;
            2'd2:    return 14'd1023;
            default: return 14'd16383;
        endcase
    endfunction

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            state       <= IDLE;
            test_en_q   <= 1'b0;
            window_left <= '0;
            gate        <= 1'b0;
            clear       <= 1'b1;
            count       <= '0;
            done        <= 1'b0;
        end else begin
            test_en_q <= test_en;

            case (state)
                IDLE, DONE: begin
                    clear <= 1'b1;
                    if (start) begin
                        state <= ARM;
                        clear <= 1'b0;
                        done  <= 1'b0;
                    end
                end

                ARM: begin
                    state       <= GATE;
                    gate        <= 1'b1;
                    window_left <= window_last(window);
                end

                GATE:
                    if (window_left == 0) begin
                        state <= STOP;
                        gate  <= 1'b0;
                    end else begin
                        window_left <= window_left - 1'b1;
                    end

                // The fast counter has stopped three div4 cycles after the
                // gate fell, well inside one clk_ref period, so its value is
                // static when sampled here.
                STOP: begin
                    state <= DONE;
                    count <= fast_count;
                    done  <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end

    // ------------------------------------------------------------------------
    // Gate and clear synchronisers (clk_div)
    // ------------------------------------------------------------------------

    logic [1:0] gate_sync;
    logic [1:0] clear_sync;

    always_ff @(posedge clk_div or negedge rst_div_n)
        if (!rst_div_n) begin
            gate_sync  <= 2'b00;
            clear_sync <= 2'b11;
        end else begin
            gate_sync  <= {gate_sync[0], gate};
            clear_sync <= {clear_sync[0], clear};
        end

    wire enable = gate_sync[1];
    wire reset_count = clear_sync[1];

    // ------------------------------------------------------------------------
    // Nibble counter (clk_div)
    // ------------------------------------------------------------------------

    // full[k] is registered one cycle ahead: it is set when nibble k will
    // hold 15 after this edge. The carry into nibble k is then the AND of
    // the lower flags with the enable of the cycle that applies it, so a
    // gate that closes while a nibble reads 15 adds nothing above it.
    logic [3:0] nibble [5];
    logic [3:0] full;
    logic [4:0] step_up;

    assign step_up[0] = enable;
    assign step_up[1] = enable && full[0];
    assign step_up[2] = enable && full[0] && full[1];
    assign step_up[3] = enable && full[0] && full[1] && full[2];
    assign step_up[4] = enable && full[0] && full[1] && full[2] && full[3];

    always_ff @(posedge clk_div or negedge rst_div_n)
        if (!rst_div_n) begin
            for (int k = 0; k < 5; k++) nibble[k] <= '0;
            full <= '0;
        end else if (reset_count) begin
            for (int k = 0; k < 5; k++) nibble[k] <= '0;
            full <= '0;
        end else begin
            for (int k = 0; k < 5; k++)
                if (step_up[k]) nibble[k] <= nibble[k] + 1'b1;
            for (int k = 0; k < 4; k++)
                full[k] <= step_up[k] ? (nibble[k] == 4'd14) : (nibble[k] == 4'd15);
        end

    assign fast_count = {nibble[4], nibble[3], nibble[2], nibble[1], nibble[0]};

endmodule
