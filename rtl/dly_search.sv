module dly_search #(
    parameter int MARGIN = 4,
    parameter int MIN_WIDTH = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        por_n,
    input  logic        cmd_full,
    input  logic        cmd_near,
    input  logic        cmd_goto,
    input  logic [6:0]  goto_code,
    input  logic        cancel,
    output logic        meas_start,
    input  logic        meas_done,
    input  logic        meas_pass,
    input  logic [11:0] meas_bits_wrong,
    output logic [6:0]  dly_code,
    output logic        dly_load,
    output logic        idle,
    output logic        finished,
    output logic        found,
    output logic [7:0]  ui_codes
);

    typedef enum logic [4:0] {
        IDLE, MOVE, CHANGE, RISE, MEASURE, WAIT,
        UI_CALC, FOLD_INIT, FOLD, FIND_ZERO, WALK, PLACE_INIT, PLACE, NEAR_CALC, FINISH, FAIL
    } state_t;

    typedef enum logic [1:0] {AFTER_SWEEP, AFTER_FINISH} after_t;

    localparam logic signed [11:0] REACH = 12'(MARGIN);
    localparam logic [6:0] NARROWEST = 7'(MIN_WIDTH);

    state_t state;
    after_t after_move;
    logic [6:0] target;

    // sweep
    logic       near_mode;
    logic       sweep_up;
    logic [6:0] sweep_end;
    logic [127:0] pass_map;

    // ui measurement, edges debounced over two codes
    logic       tracked, pending, first_code;
    logic [6:0] pending_code;
    logic [1:0] have_last, have_pair;
    logic [6:0] last_edge [2], pair_first [2], pair_second [2];

    // folding
    logic [126:0] fold;
    logic [6:0]   index, phase, ui, fold_first, fold_last;
    logic [6:0]   walk_count, run_start, run_length, best_start, best_length;

    // window, in codes, may lie partly outside the range
    logic signed [11:0] window_low, window_high, centre2;
    logic signed [11:0] low_edge, high_edge, new_low, new_high, edge_here;
    logic              low_seen, high_seen;

    // bit errors at the failing code beside each edge found, and at the code measured last on the walk
    logic [11:0] low_depth, high_depth, last_wrong, depth_here;
    logic        round_up, round_down;

    // re-search walks, first from inside the lower edge, then from inside the upper edge
    logic       side, walk_started, walk_first, walk_up, walk_up_now, edge_found, walk_over;
    logic [6:0] centre_code, centre_now, start_low, start_high;

    logic [7:0] span_enter, span_leave;
    logic       kind, nearer;
    logic       zero_found;
    logic [6:0] zero_phase;

    function automatic logic [7:0] span(input logic [6:0] first, input logic [6:0] second);
        return second > first ? 8'(second - first) : 8'(first - second);
    endfunction

    function automatic logic [7:0] off_middle(input logic [6:0] first, input logic [6:0] second);
        logic [7:0] sum;
        sum = {1'b0, first} + {1'b0, second};
        return sum > 127 ? sum - 8'd127 : 8'd127 - sum;
    endfunction

    // of the pairs of neighbouring edges of one kind, the pair nearest mid-range sets the UI
    assign span_enter = span(pair_first[0], pair_second[0]);
    assign span_leave = span(pair_first[1], pair_second[1]);
    assign kind       = !meas_pass;
    assign nearer     = !have_pair[kind]
                     || off_middle(last_edge[kind], pending_code) < off_middle(pair_first[kind], pair_second[kind]);

    always_comb begin
        zero_found = 1'b0;
        zero_phase = '0;
        for (int p = 126; p >= 0; p--)
            if (7'(p) < ui && !fold[p]) begin
                zero_found = 1'b1;
                zero_phase = 7'(p);
            end
    end

    logic signed [11:0] here, ui_twice;

    assign here           = $signed({5'd0, dly_code});
    assign ui_twice       = $signed({4'd0, ui, 1'b0});

    // a walk heads out of the window from a pass and into it from a fail, and stops at the first change
    assign centre_now  = state == IDLE ? dly_code : centre_code;
    assign start_low   = window_low + REACH < 0 ? 7'd0
                       : window_low + REACH < $signed({5'd0, centre_now}) ? 7'(window_low + REACH) : centre_now;
    assign start_high  = window_high - REACH > 127 ? 7'd127
                       : window_high - REACH > $signed({5'd0, centre_now}) ? 7'(window_high - REACH) : centre_now;
    assign walk_up_now = walk_started ? walk_up : (side ? meas_pass : !meas_pass);
    assign edge_found  = walk_started && meas_pass != walk_first;
    assign edge_here   = meas_pass ? here : side ? here - 1 : here + 1;
    assign walk_over   = (walk_up_now ? dly_code == 127 : dly_code == 0) || walk_count == ui;
    assign depth_here  = meas_pass ? last_wrong : meas_bits_wrong;

    // a centre between two codes rounds as told, otherwise towards mid-range
    function automatic logic [6:0] half_code(input logic signed [11:0] twice, input logic up, input logic down);
        logic signed [11:0] rounded;
        rounded = up || (!down && twice < 127) ? (twice + 1) >>> 1 : twice >>> 1;
        if (rounded < 0)   return 7'd0;
        if (rounded > 127) return 7'd127;
        return rounded[6:0];
    endfunction

    function automatic logic signed [11:0] distance(input logic signed [11:0] twice);
        return twice > 127 ? twice - 12'sd127 : 12'sd127 - twice;
    endfunction

    assign new_low    = low_seen ? low_edge : window_low;
    assign new_high   = high_seen ? high_edge : window_high;

    // the window reaches further past the edge whose failing neighbour fails less deeply
    assign round_up   = low_seen && high_seen && low_depth > high_depth;
    assign round_down = low_seen && high_seen && low_depth < high_depth;

    assign meas_start = state == MEASURE;
    assign idle       = state == IDLE;

    // the line holds its code through a controller reset, so the code register keeps it as well
    always_ff @(posedge clk or negedge por_n)
        if (!por_n)
            dly_code <= '0;
        else if (state == CHANGE && !cancel)
            dly_code <= target > dly_code ? dly_code + 1'b1 : dly_code - 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            after_move   <= AFTER_FINISH;
            target       <= '0;
            dly_load     <= 1'b0;
            finished     <= 1'b0;
            found        <= 1'b0;
            ui_codes     <= '0;
            near_mode    <= 1'b0;
            sweep_up     <= 1'b1;
            sweep_end    <= '0;
            pass_map     <= '0;
            tracked      <= 1'b0;
            pending      <= 1'b0;
            first_code   <= 1'b0;
            pending_code <= '0;
            have_last    <= '0;
            have_pair    <= '0;
            for (int k = 0; k < 2; k++) begin
                last_edge[k]   <= '0;
                pair_first[k]  <= '0;
                pair_second[k] <= '0;
            end
            fold_first   <= '0;
            fold_last    <= '0;
            fold         <= '1;
            index        <= '0;
            phase        <= '0;
            ui           <= '0;
            walk_count   <= '0;
            run_start    <= '0;
            run_length   <= '0;
            best_start   <= '0;
            best_length  <= '0;
            window_low   <= '0;
            window_high  <= '0;
            centre2      <= '0;
            low_edge     <= '0;
            high_edge    <= '0;
            low_seen     <= 1'b0;
            high_seen    <= 1'b0;
            low_depth    <= '0;
            high_depth   <= '0;
            last_wrong   <= '0;
            side         <= 1'b0;
            walk_started <= 1'b0;
            walk_first   <= 1'b0;
            walk_up      <= 1'b0;
            centre_code  <= '0;
        end else begin
            finished <= 1'b0;

            if (cancel) begin
                state    <= IDLE;
                dly_load <= 1'b1;
            end else case (state)
                // the update stays low through a reset and rises on the code the line already holds
                IDLE: begin
                    dly_load <= 1'b1;
                    if (cmd_full) begin
                        near_mode   <= 1'b0;
                        found       <= 1'b0;
                        pass_map    <= '0;
                        first_code  <= 1'b1;
                        pending     <= 1'b0;
                        have_last   <= '0;
                        have_pair   <= '0;
                        sweep_up    <= dly_code < 64;
                        target      <= dly_code < 64 ? 7'd0 : 7'd127;
                        sweep_end   <= dly_code < 64 ? 7'd127 : 7'd0;
                        after_move  <= AFTER_SWEEP;
                        state       <= MOVE;
                    end else if (cmd_near) begin
                        near_mode    <= 1'b1;
                        found        <= 1'b0;
                        low_seen     <= 1'b0;
                        high_seen    <= 1'b0;
                        side         <= 1'b0;
                        walk_started <= 1'b0;
                        walk_count   <= '0;
                        centre_code  <= dly_code;
                        target       <= start_low;
                        after_move   <= AFTER_SWEEP;
                        state        <= MOVE;
                    end else if (cmd_goto) begin
                        target     <= goto_code;
                        after_move <= AFTER_FINISH;
                        state      <= MOVE;
                    end
                end

                // one code a step, dly_load low across the change
                MOVE:
                    if (dly_code == target)
                        state <= state_t'(after_move == AFTER_SWEEP ? MEASURE : FINISH);
                    else begin
                        dly_load <= 1'b0;
                        state    <= CHANGE;
                    end

                CHANGE:
                    state <= RISE;

                RISE: begin
                    dly_load <= 1'b1;
                    if (dly_code != target)      state <= MOVE;
                    else if (after_move == AFTER_SWEEP) state <= MEASURE;
                    else                         state <= FINISH;
                end

                MEASURE:
                    state <= WAIT;

                // an edge the walk does not reach keeps its old place
                WAIT:
                    if (meas_done && near_mode) begin
                        walk_count <= walk_count + 1'b1;
                        if (edge_found || walk_over) begin
                            if (edge_found && !side) begin
                                low_seen  <= 1'b1;
                                low_edge  <= edge_here;
                                low_depth <= depth_here;
                            end
                            if (edge_found && side) begin
                                high_seen  <= 1'b1;
                                high_edge  <= edge_here;
                                high_depth <= depth_here;
                            end
                            side         <= 1'b1;
                            walk_started <= 1'b0;
                            walk_count   <= '0;
                            target       <= start_high;
                            state        <= state_t'(side ? NEAR_CALC : MOVE);
                        end else begin
                            walk_started <= 1'b1;
                            walk_first   <= walk_started ? walk_first : meas_pass;
                            last_wrong   <= meas_bits_wrong;
                            walk_up      <= walk_up_now;
                            target       <= walk_up_now ? dly_code + 1'b1 : dly_code - 1'b1;
                            dly_load     <= 1'b0;
                            state        <= CHANGE;
                        end
                    end else if (meas_done) begin
                        pass_map[dly_code] <= meas_pass;
                        first_code <= 1'b0;
                        if (first_code) begin
                            tracked <= meas_pass;
                            pending <= 1'b0;
                        end else if (meas_pass == tracked)
                            pending <= 1'b0;
                        else if (!pending) begin
                            pending      <= 1'b1;
                            pending_code <= dly_code;
                        end else begin
                            tracked         <= meas_pass;
                            pending         <= 1'b0;
                            last_edge[kind] <= pending_code;
                            have_last[kind] <= 1'b1;
                            if (have_last[kind] && nearer) begin
                                pair_first[kind]  <= last_edge[kind];
                                pair_second[kind] <= pending_code;
                                have_pair[kind]   <= 1'b1;
                            end
                        end

                        if (dly_code == sweep_end)
                            state <= UI_CALC;
                        else begin
                            target   <= sweep_up ? dly_code + 1'b1 : dly_code - 1'b1;
                            dly_load <= 1'b0;
                            state    <= CHANGE;
                        end
                    end

                // codes per UI from two edges of the same kind
                UI_CALC: begin
                    if (&have_pair)
                        ui <= 7'((span_enter + span_leave + 8'd1) >> 1);
                    else if (have_pair[0])
                        ui <= span_enter[6:0];
                    else if (have_pair[1])
                        ui <= span_leave[6:0];
                    state <= state_t'(|have_pair ? FOLD_INIT : FAIL);
                end

                // fold over two UI around mid-range, or the whole range where it is shorter
                FOLD_INIT: begin
                    if (ui < 4) state <= FAIL;
                    else        state <= FOLD;
                    ui_codes   <= {1'b0, ui};
                    fold       <= '1;
                    phase      <= '0;
                    fold_first <= ui >= 64 ? 7'd0 : 7'd64 - ui;
                    fold_last  <= ui >= 64 ? 7'd127 : 7'd63 + ui;
                    index      <= ui >= 64 ? 7'd0 : 7'd64 - ui;
                end

                FOLD: begin
                    if (!pass_map[index]) fold[phase] <= 1'b0;
                    phase <= phase + 1'b1 == ui ? 7'd0 : phase + 1'b1;
                    index <= index + 1'b1;
                    if (index == fold_last) state <= FIND_ZERO;
                end

                FIND_ZERO:
                    if (!zero_found)
                        state <= FAIL;
                    else begin
                        phase       <= zero_phase + 1'b1 == ui ? 7'd0 : zero_phase + 1'b1;
                        walk_count  <= '0;
                        run_length  <= '0;
                        best_length <= '0;
                        state       <= WALK;
                    end

                // longest run of passing phases, starting after a failing one so no run wraps
                WALK: begin
                    if (fold[phase]) begin
                        if (run_length == 0) run_start <= walk_count;
                        run_length <= run_length + 1'b1;
                        if (run_length + 1'b1 > best_length) begin
                            best_length <= run_length + 1'b1;
                            best_start  <= run_length == 0 ? walk_count : run_start;
                        end
                    end else
                        run_length <= '0;
                    phase      <= phase + 1'b1 == ui ? 7'd0 : phase + 1'b1;
                    walk_count <= walk_count + 1'b1;
                    if (walk_count + 1'b1 == ui) begin
                        state   <= state_t'(best_length < NARROWEST ? FAIL : PLACE_INIT);
                    end
                end

                // nearest instance of the folded window to mid-range
                PLACE_INIT: begin
                    centre2 <= 12'(2 * (32'(fold_first) + 32'(zero_phase) + 1 + 32'(best_start)) + 32'(best_length) - 1);
                    state   <= PLACE;
                end

                PLACE:
                    if (distance(centre2 - ui_twice) < distance(centre2))
                        centre2 <= centre2 - ui_twice;
                    else if (distance(centre2 + ui_twice) < distance(centre2))
                        centre2 <= centre2 + ui_twice;
                    else begin
                        window_low  <= (centre2 - $signed({5'd0, best_length}) + 1) >>> 1;
                        window_high <= (centre2 + $signed({5'd0, best_length}) - 1) >>> 1;
                        target      <= half_code(centre2, 1'b0, 1'b0);
                        found       <= 1'b1;
                        after_move  <= AFTER_FINISH;
                        state       <= MOVE;
                    end

                // an edge not seen in the re-search keeps its old place
                NEAR_CALC:
                    if (new_high < new_low)
                        state <= FAIL;
                    else begin
                        window_low  <= new_low;
                        window_high <= new_high;
                        target      <= half_code(new_low + new_high, round_up, round_down);
                        found       <= 1'b1;
                        after_move  <= AFTER_FINISH;
                        state       <= MOVE;
                    end

                FINISH: begin
                    finished <= 1'b1;
                    state    <= IDLE;
                end

                FAIL: begin
                    found    <= 1'b0;
                    finished <= 1'b1;
                    state    <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

endmodule
