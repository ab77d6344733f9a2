module measure #(
    parameter int SLACK = 16
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            stop,
    input  logic [3:0]      settle,
    input  logic [6:0]      target,
    input  logic [7:0]      checking,
    input  logic [7:0]      word_error,
    input  logic [7:0][4:0] word_bits_wrong,
    input  logic [7:0]      lost,
    output logic            reseed,
    output logic            done,
    output logic [7:0]      pass,
    output logic [11:0]     bits_wrong,
    output logic            timed_out
);

    typedef enum logic [1:0] {IDLE, SETTLE, SEED, COUNT} state_t;

    state_t     state;
    logic [7:0] timer;
    logic [6:0] count [8];
    logic [7:0] failed, reached;

    logic [7:0]  reached_next, failed_next;
    logic [11:0] wrong_now;
    logic [12:0] wrong_sum;

    // bit errors over every bit still counting, saturating
    always_comb begin
        wrong_now = '0;
        for (int i = 0; i < 8; i++)
            if (!reached[i]) wrong_now = wrong_now + 12'(word_bits_wrong[i]);
    end

    assign wrong_sum = {1'b0, bits_wrong} + {1'b0, wrong_now};

    always_comb
        for (int i = 0; i < 8; i++) begin
            reached[i]      = count[i] >= target;
            reached_next[i] = reached[i] || (checking[i] && count[i] + 1'b1 >= target);
            failed_next[i]  = failed[i] || (!reached[i] && (word_error[i] || lost[i]));
        end

    assign reseed = state == SEED;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            failed     <= '0;
            done       <= 1'b0;
            pass       <= '0;
            timed_out  <= 1'b0;
            bits_wrong <= '0;
            for (int i = 0; i < 8; i++) count[i] <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        state <= SETTLE;
                        timer <= {4'd0, settle};
                    end

                SETTLE:
                    if (timer <= 1) state <= SEED;
                    else            timer <= timer - 1'b1;

                SEED: begin
                    state      <= COUNT;
                    timer      <= 8'({1'b0, target} + 8'(SLACK));
                    failed     <= '0;
                    bits_wrong <= '0;
                    for (int i = 0; i < 8; i++) count[i] <= '0;
                end

                COUNT: begin
                    for (int i = 0; i < 8; i++)
                        if (!reached[i]) begin
                            if (checking[i]) count[i] <= count[i] + 1'b1;
                            if (word_error[i] || lost[i]) failed[i] <= 1'b1;
                        end
                    bits_wrong <= wrong_sum[12] ? 12'hfff : wrong_sum[11:0];
                    timer      <= timer - 1'b1;
                    if (&reached_next || timer == 0) begin
                        state     <= IDLE;
                        done      <= 1'b1;
                        pass      <= reached_next & ~failed_next;
                        timed_out <= ~&reached_next;
                    end
                end

                default: state <= IDLE;
            endcase
            if (stop) state <= IDLE;
        end

endmodule
