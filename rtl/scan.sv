module scan #(
    parameter int SETTLE = 6,
    parameter int SLACK = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic [6:0]  first_dly,
    input  logic [6:0]  last_dly,
    input  logic [3:0]  dly_step_in,
    input  logic [7:0]  first_ref,
    input  logic [7:0]  last_ref,
    input  logic [3:0]  ref_step_in,
    input  logic [3:0]  log2_count,
    input  logic [6:0]  dly_code,
    input  logic        move_idle,
    input  logic        move_finished,
    output logic        move_request,
    output logic [6:0]  move_code,
    output logic        reseed,
    input  logic        valid,
    input  logic        checking,
    input  logic [15:0] expect_bits,
    input  logic [7:0]  mon,
    input  logic        count_read,
    output logic        busy,
    output logic        ready,
    output logic        ref_active,
    output logic [7:0]  ref_code,
    output logic [15:0] point,
    output logic [15:0] count
);

    typedef enum logic [3:0] {IDLE, GOTO, MOVING, SETTLING, COUNTING, HOLD, NEXT, HOME_GOTO, HOME} state_t;

    state_t state;

    logic [6:0]  home, dly_now, dly_last;
    logic [3:0]  dly_step, ref_step;
    logic signed [8:0] ref_now, ref_first, ref_last;
    logic [12:0] words_target, words;
    logic [13:0] timer;
    logic [15:0] errors;

    function automatic logic signed [8:0] to_signed(input logic [7:0] code);
        return code[7] ? -$signed({2'b00, code[6:0]}) : $signed({2'b00, code[6:0]});
    endfunction

    function automatic logic [7:0] to_code(input logic signed [8:0] value);
        return {value < 0, 7'(value < 0 ? -value : value)};
    endfunction

    // one step towards the last point, never past it
    function automatic logic [6:0] dly_next(input logic [6:0] now, input logic [6:0] last, input logic [3:0] step);
        logic [7:0] size;
        size = {4'd0, step == 0 ? 4'd1 : step};
        if (last > now) return {1'b0, now} + size >= {1'b0, last} ? last : 7'({1'b0, now} + size);
        return {1'b0, now} <= {1'b0, last} + size ? last : 7'({1'b0, now} - size);
    endfunction

    function automatic logic signed [8:0] ref_next(input logic signed [8:0] now, input logic signed [8:0] last,
                                                   input logic [3:0] step);
        logic signed [8:0] size;
        size = $signed({5'd0, step == 0 ? 4'd1 : step});
        if (last > now) return now + size >= last ? last : now + size;
        return now - size <= last ? last : now - size;
    endfunction

    // monitor decision j against the predicted bit 2j
    logic [3:0] mismatches;

    always_comb begin
        mismatches = '0;
        for (int j = 0; j < 8; j++)
            mismatches = mismatches + {3'd0, mon[j] ^ expect_bits[2 * j]};
    end

    assign busy         = state != IDLE;
    assign ref_active   = state == SETTLING || state == COUNTING || state == HOLD;
    assign ref_code     = to_code(ref_now);
    assign move_request = (state == GOTO || state == HOME_GOTO) && move_idle;
    assign move_code    = state == HOME_GOTO ? home : dly_now;
    assign reseed       = state == SETTLING && timer == 0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            home         <= '0;
            dly_now      <= '0;
            dly_last     <= '0;
            dly_step     <= '0;
            ref_step     <= '0;
            ref_now      <= '0;
            ref_first    <= '0;
            ref_last     <= '0;
            words_target <= '0;
            words        <= '0;
            timer        <= '0;
            errors       <= '0;
            ready        <= 1'b0;
            point        <= '0;
            count        <= '0;
        end else if (cancel && state != IDLE && state != HOME_GOTO && state != HOME) begin
            ready <= 1'b0;
            state <= HOME_GOTO;
        end else case (state)
            IDLE:
                if (start) begin
                    home         <= dly_code;
                    dly_now      <= first_dly;
                    dly_last     <= last_dly;
                    dly_step     <= dly_step_in;
                    ref_step     <= ref_step_in;
                    ref_first    <= to_signed(first_ref);
                    ref_now      <= to_signed(first_ref);
                    ref_last     <= to_signed(last_ref);
                    words_target <= log2_count <= 3 ? 13'd1 : 13'd1 << (log2_count - 4'd3);
                    ready        <= 1'b0;
                    state        <= GOTO;
                end

            GOTO:
                if (move_idle) state <= MOVING;

            MOVING:
                if (move_finished) begin
                    timer <= 14'(SETTLE);
                    state <= SETTLING;
                end

            SETTLING:
                if (timer == 0) begin
                    words  <= '0;
                    errors <= '0;
                    timer  <= 14'({1'b0, words_target} + 14'(SLACK));
                    state  <= COUNTING;
                end else
                    timer <= timer - 1'b1;

            // a point whose words stop coming reads all ones
            COUNTING: begin
                if (valid && checking) begin
                    words  <= words + 1'b1;
                    errors <= errors + {12'd0, mismatches};
                end
                timer <= timer - 1'b1;
                if (words == words_target || timer == 0) begin
                    point <= {to_code(ref_now), 1'b0, dly_now};
                    count <= words == words_target ? errors : 16'hffff;
                    ready <= 1'b1;
                    state <= HOLD;
                end
            end

            HOLD:
                if (count_read) begin
                    ready <= 1'b0;
                    state <= NEXT;
                end

            NEXT:
                if (ref_now != ref_last) begin
                    ref_now <= ref_next(ref_now, ref_last, ref_step);
                    timer   <= 14'(SETTLE);
                    state   <= SETTLING;
                end else if (dly_now != dly_last) begin
                    dly_now <= dly_next(dly_now, dly_last, dly_step);
                    ref_now <= ref_first;
                    state   <= GOTO;
                end else
                    state <= HOME_GOTO;

            HOME_GOTO:
                if (move_idle) state <= HOME;

            HOME:
                if (move_finished)
                    state <= IDLE;

            default: state <= IDLE;
        endcase

endmodule
