module prbs7 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [15:0] data,
    input  logic        reseed,
    input  logic        clear,
    output logic [15:0] expect_bits,
    output logic        checking,
    output logic        word_error,
    output logic [4:0]  word_bits_wrong,
    output logic [15:0] errors,
    output logic [15:0] words
);

    logic [6:0]  state, next_state;
    logic        aligned;
    logic [4:0]  mismatches;
    logic        zero_seed;

    // generator, x^7 + x^6 + 1, bit 0 of the word first in time
    function automatic logic [22:0] predict(input logic [6:0] start, input logic seeding, input logic [6:0] word);
        logic [6:0]  s;
        logic [15:0] bits;
        s    = seeding ? {word[0], word[1], word[2], word[3], word[4], word[5], word[6]} : start;
        bits = seeding ? {9'd0, word[6:0]} : 16'd0;
        for (int k = 0; k < 16; k++)
            if (!seeding || k >= 7) begin
                bits[k] = s[6] ^ s[5];
                s       = {s[5:0], s[6] ^ s[5]};
            end
        return {s, bits};
    endfunction

    assign {next_state, expect_bits} = predict(state, !aligned, data[6:0]);

    // seven zeros are no PRBS7 state but would predict zeros forever, so such a seed fails the whole word
    assign zero_seed = !aligned && data[6:0] == 7'd0;

    // the seed word is checked on its last nine bits
    always_comb begin
        mismatches = '0;
        for (int k = 0; k < 16; k++)
            mismatches = mismatches + {4'd0, expect_bits[k] ^ data[k]};
        if (zero_seed) mismatches = 5'd16;
    end

    assign checking   = valid && !reseed;
    assign word_error      = checking && mismatches != 0;
    assign word_bits_wrong = checking ? mismatches : 5'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= 7'h7f;
            aligned <= 1'b0;
        end else if (reseed)
            aligned <= 1'b0;
        else if (valid && !zero_seed) begin
            state   <= next_state;
            aligned <= 1'b1;
        end

    // counters since clear
    logic [16:0] error_sum;

    assign error_sum = {1'b0, errors} + {12'd0, mismatches};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            errors <= '0;
            words  <= '0;
        end else if (clear) begin
            errors <= '0;
            words  <= '0;
        end else if (checking) begin
            errors <= error_sum[16] ? 16'hffff : error_sum[15:0];
            if (words != 16'hffff)
                words <= words + 1'b1;
        end

endmodule
