module train #(
    parameter int ADAPT_CYCLES = 384,
    parameter int COLD_LIMIT = 6000,
    parameter int WAKE_LIMIT = 300
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmd_cold,
    input  logic        cmd_wake,
    input  logic        cmd_sleep,
    input  logic        cmd_abort,
    input  logic        scan_busy,
    input  logic [7:0]  wake_wait,

    output logic        search_full,
    output logic        search_near,
    output logic        search_goto,
    output logic        search_cancel,
    input  logic        search_idle,
    input  logic        search_finished,
    input  logic        search_found,

    output logic        measure_start,
    output logic        measure_stop,
    output logic [3:0]  measure_settle,
    output logic [6:0]  measure_target,
    input  logic        measure_done,
    input  logic [7:0]  measure_pass,
    input  logic        measure_timed_out,
    input  logic [7:0]  words_present,

    output logic        load_preset,
    output logic        load_stored,
    output logic        store,
    output logic        adapt,
    output logic        adapt_start,
    input  logic [7:0]  toggled,
    input  logic [7:0]  pinned,

    output logic        pd,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        fallback,
    output logic        timeout,
    output logic [3:0]  phase,
    output logic [15:0] cycles
);

    localparam logic [3:0] PH_IDLE = 4'd0, PH_WAKE = 4'd1, PH_RESTORE = 4'd2, PH_CHECK = 4'd3,
                           PH_PRESET = 4'd4, PH_SEARCH = 4'd5, PH_ADAPT = 4'd6, PH_CENTRE = 4'd7,
                           PH_VERIFY = 4'd8, PH_DONE = 4'd9;

    // search settle and count per code, then the check and verify counts with their seed word
    localparam logic [3:0] SEARCH_SETTLE = 4'd4;
    localparam logic [6:0] SEARCH_WORDS = 7'd4;
    localparam logic [3:0] CHECK_SETTLE = 4'd4;
    localparam logic [6:0] CHECK_WORDS = 7'd17;
    localparam logic [6:0] VERIFY_WORDS = 7'd65;
    localparam logic [2:0] WORDS_RUN = 3'd4;

    // the re-search counts two PRBS periods a bit, so that every bit of the pattern meets both slicers at an edge
    localparam logic [6:0] CENTRE_WORDS = 7'd17;

    typedef enum logic [1:0] {STEP_ENTER, STEP_RUN, STEP_WAIT} step_t;

    step_t       step;
    logic [12:0] phase_cycles, sequence_cycles, phase_limit, sequence_limit;
    logic [8:0]  wait_count;
    logic [2:0]  words_run;
    logic        timed_out;

    always_comb
        case (phase)
            PH_WAKE:    phase_limit = 13'd300;
            PH_RESTORE: phase_limit = 13'd160;
            PH_CHECK:   phase_limit = 13'd64;
            PH_PRESET:  phase_limit = 13'd300;
            PH_SEARCH:  phase_limit = 13'd2800;
            PH_ADAPT:   phase_limit = 13'd500;
            PH_CENTRE:  phase_limit = 13'd1200;
            PH_VERIFY:  phase_limit = 13'd200;
            default:    phase_limit = 13'd8191;
        endcase

    assign timed_out = busy && (phase_cycles >= phase_limit || sequence_cycles >= sequence_limit);

    assign search_full    = busy && phase == PH_SEARCH && step == STEP_ENTER;
    assign search_near    = busy && phase == PH_CENTRE && step == STEP_ENTER;
    assign search_goto    = busy && phase == PH_RESTORE && step == STEP_ENTER;
    assign search_cancel  = cmd_abort || timed_out;
    assign measure_start  = busy && (phase == PH_CHECK || phase == PH_VERIFY) && step == STEP_ENTER;
    assign measure_stop   = search_cancel;
    assign measure_settle = (phase == PH_SEARCH || phase == PH_CENTRE) ? SEARCH_SETTLE : CHECK_SETTLE;
    assign measure_target = phase == PH_CHECK ? CHECK_WORDS : phase == PH_VERIFY ? VERIFY_WORDS
                          : phase == PH_CENTRE ? CENTRE_WORDS : SEARCH_WORDS;
    assign load_stored    = busy && phase == PH_RESTORE && step == STEP_ENTER;
    assign load_preset    = busy && phase == PH_PRESET && step == STEP_ENTER;
    assign adapt_start    = busy && phase == PH_ADAPT && step == STEP_ENTER;
    assign adapt          = busy && phase == PH_ADAPT && step == STEP_RUN;

    logic idle, start_cold, start_wake, next_phase;

    always_comb
        case (phase)
            PH_WAKE, PH_PRESET:   next_phase = step != STEP_ENTER && wait_count == 0;
            PH_RESTORE:           next_phase = step == STEP_WAIT && &words_present && words_run + 1'b1 == WORDS_RUN;
            PH_CHECK, PH_VERIFY:  next_phase = step != STEP_ENTER && measure_done && !measure_timed_out
                                               && &measure_pass;
            PH_SEARCH, PH_CENTRE: next_phase = step != STEP_ENTER && search_finished && search_found;
            PH_ADAPT:             next_phase = step == STEP_WAIT && &toggled && !(|pinned);
            default:              next_phase = 1'b0;
        endcase

    assign idle       = !busy && !scan_busy && search_idle;
    assign start_cold = cmd_cold && idle;
    assign start_wake = cmd_wake && idle;
    assign store      = cmd_sleep && idle;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step            <= STEP_ENTER;
            phase           <= PH_IDLE;
            phase_cycles    <= '0;
            sequence_cycles <= '0;
            sequence_limit  <= 13'(COLD_LIMIT);
            wait_count      <= '0;
            words_run       <= '0;
            pd              <= 1'b0;
            busy            <= 1'b0;
            done            <= 1'b0;
            fail            <= 1'b0;
            fallback        <= 1'b0;
            timeout         <= 1'b0;
            cycles          <= '0;
        end else if (!busy) begin
            if (start_cold || start_wake) begin
                busy            <= 1'b1;
                done            <= 1'b0;
                fail            <= 1'b0;
                fallback        <= 1'b0;
                timeout         <= 1'b0;
                cycles          <= '0;
                phase           <= start_cold ? PH_PRESET : PH_WAKE;
                step            <= STEP_ENTER;
                phase_cycles    <= '0;
                sequence_cycles <= '0;
                sequence_limit  <= 13'(start_cold ? COLD_LIMIT : WAKE_LIMIT);
            end else if (store)
                pd <= 1'b1;
            else if (cmd_abort && scan_busy) begin
                done <= 1'b0;
                fail <= 1'b1;
            end
        end else if (cmd_abort || timed_out) begin
            busy    <= 1'b0;
            fail    <= 1'b1;
            timeout <= !cmd_abort;
        end else begin
            if (cycles != 16'hffff) cycles <= cycles + 1'b1;
            phase_cycles    <= phase_cycles + 1'b1;
            sequence_cycles <= sequence_cycles + 1'b1;

            case (phase)
                // bias settles for WAKE_WAIT cycles after pd falls
                PH_WAKE:
                    if (step == STEP_ENTER) begin
                        pd         <= 1'b0;
                        wait_count <= {1'b0, wake_wait};
                        step       <= STEP_RUN;
                    end else if (wait_count != 0)
                        wait_count <= wait_count - 1'b1;

                // stored codes, then words on every bit for a few cycles running
                PH_RESTORE:
                    if (step == STEP_ENTER)
                        step <= STEP_RUN;
                    else if (step == STEP_RUN) begin
                        words_run <= '0;
                        if (search_finished) step <= STEP_WAIT;
                    end else if (&words_present)
                        words_run <= words_run + 1'b1;
                    else
                        words_run <= '0;

                PH_CHECK, PH_VERIFY:
                    if (step == STEP_ENTER)
                        step <= STEP_RUN;
                    else if (measure_done) begin
                        if (measure_timed_out) begin
                            busy    <= 1'b0;
                            fail    <= 1'b1;
                            timeout <= 1'b1;
                        end else if (phase == PH_CHECK && !(&measure_pass)) begin
                            fallback        <= 1'b1;
                            phase           <= PH_PRESET;
                            step            <= STEP_ENTER;
                            phase_cycles    <= '0;
                            sequence_cycles <= '0;
                            sequence_limit  <= 13'(COLD_LIMIT);
                        end else if (!(&measure_pass)) begin
                            busy <= 1'b0;
                            fail <= 1'b1;
                        end
                    end

                // a cold start out of power-down waits for the bias as well
                PH_PRESET:
                    if (step == STEP_ENTER) begin
                        wait_count <= pd ? {1'b0, wake_wait} : 9'd0;
                        pd         <= 1'b0;
                        step       <= STEP_RUN;
                    end else if (wait_count != 0)
                        wait_count <= wait_count - 1'b1;

                PH_SEARCH, PH_CENTRE:
                    if (step == STEP_ENTER)
                        step <= STEP_RUN;
                    else if (search_finished && !search_found) begin
                        busy <= 1'b0;
                        fail <= 1'b1;
                    end

                PH_ADAPT:
                    if (step == STEP_ENTER) begin
                        wait_count <= 9'(ADAPT_CYCLES - 1);
                        step       <= STEP_RUN;
                    end else if (step == STEP_RUN) begin
                        if (wait_count == 0) step <= STEP_WAIT;
                        else                 wait_count <= wait_count - 1'b1;
                    end else if (!(&toggled) || |pinned) begin
                        busy <= 1'b0;
                        fail <= 1'b1;
                    end

                default: begin
                    busy <= 1'b0;
                    fail <= 1'b1;
                end
            endcase

            if (next_phase) begin
                phase        <= phase == PH_VERIFY ? PH_DONE : phase == PH_CHECK ? PH_DONE : phase + 1'b1;
                step         <= STEP_ENTER;
                phase_cycles <= '0;
                if (phase == PH_VERIFY || phase == PH_CHECK) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

endmodule
