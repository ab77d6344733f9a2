module rdfifo #(
    parameter int ADDR_BITS = 3
) (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [7:0]  data_in,
    input  logic [3:0]  mon_in,

    input  logic        clk_ctl,
    input  logic        rst_ctl_n,
    output logic [15:0] data_out,
    output logic [7:0]  mon_out,
    output logic        valid,
    output logic        lost
);

    localparam int DEPTH = 1 << ADDR_BITS;

    logic [23:0] memory [DEPTH];

    // write side reset, asserted at once and released on wclk
    logic [1:0] wreset_sync;
    logic       wrst_n;

    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) wreset_sync <= 2'b00;
        else        wreset_sync <= {wreset_sync[0], 1'b1};

    assign wrst_n = wreset_sync[1];

    function automatic logic [ADDR_BITS:0] to_gray(input logic [ADDR_BITS:0] value);
        return value ^ (value >> 1);
    endfunction

    // pairing of word clock words, the older word in the low bits
    logic        half;
    logic [11:0] first_word;
    logic [ADDR_BITS:0] wptr_bin, wptr_gray, rptr_gray_w1, rptr_gray_w2;
    logic [ADDR_BITS:0] rptr_bin, rptr_gray, wptr_gray_r1, wptr_gray_r2;
    logic        full;
    logic        lost_toggle;

    assign full = wptr_gray == {~rptr_gray_w2[ADDR_BITS:ADDR_BITS-1], rptr_gray_w2[ADDR_BITS-2:0]};

    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n) begin
            half         <= 1'b0;
            first_word   <= '0;
            wptr_bin     <= '0;
            wptr_gray    <= '0;
            rptr_gray_w1 <= '0;
            rptr_gray_w2 <= '0;
            lost_toggle  <= 1'b0;
        end else begin
            rptr_gray_w1 <= rptr_gray;
            rptr_gray_w2 <= rptr_gray_w1;
            half <= ~half;
            if (!half)
                first_word <= {mon_in, data_in};
            else if (full)
                lost_toggle <= ~lost_toggle;
            else begin
                wptr_bin  <= wptr_bin + 1'b1;
                wptr_gray <= to_gray(wptr_bin + 1'b1);
            end
        end

    // storage is not reset, every entry is written before the pointers can reach it
    always_ff @(posedge wclk)
        if (half && !full)
            memory[wptr_bin[ADDR_BITS-1:0]] <= {mon_in, first_word[11:8], data_in, first_word[7:0]};

    // read side
    logic [2:0]  lost_sync;
    logic        empty;
    logic [23:0] entry;

    assign empty = rptr_gray == wptr_gray_r2;
    assign entry = memory[rptr_bin[ADDR_BITS-1:0]];

    always_ff @(posedge clk_ctl or negedge rst_ctl_n)
        if (!rst_ctl_n) begin
            rptr_bin     <= '0;
            rptr_gray    <= '0;
            wptr_gray_r1 <= '0;
            wptr_gray_r2 <= '0;
            lost_sync    <= '0;
            data_out     <= '0;
            mon_out      <= '0;
            valid        <= 1'b0;
            lost         <= 1'b0;
        end else begin
            wptr_gray_r1 <= wptr_gray;
            wptr_gray_r2 <= wptr_gray_r1;
            lost_sync    <= {lost_sync[1:0], lost_toggle};
            lost         <= lost_sync[2] ^ lost_sync[1];
            valid        <= !empty;
            if (!empty) begin
                data_out  <= entry[15:0];
                mon_out   <= entry[23:16];
                rptr_bin  <= rptr_bin + 1'b1;
                rptr_gray <= to_gray(rptr_bin + 1'b1);
            end
        end

endmodule
