module lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [5:0]  load_tap,
    input  logic [7:0]  load_ref,
    input  logic        adapt,
    input  logic        start,
    input  logic        valid,
    input  logic [15:0] data,
    input  logic [7:0]  mon,
    output logic [5:0]  tap,
    output logic [7:0]  ref_code,
    output logic        toggled,
    output logic        pinned
);

    // accumulators hold four fractional bits, so one decision moves a code by 1/16
    localparam logic [11:0] REF_TOP = 12'd2047;

    logic [9:0]  tap_acc;
    logic [11:0] ref_acc;
    logic        last_bit;
    logic        seen_one, seen_zero;

    logic signed [4:0]  tap_delta, ref_delta;
    logic        [7:0]  ones, ones_above, ones_below;

    // sign-sign updates on the bits decided as ones
    always_comb begin
        tap_delta = '0;
        ref_delta = '0;
        for (int j = 0; j < 8; j++) begin
            logic previous;
            previous      = j == 0 ? last_bit : data[2 * j - 1];
            ones[j]       = data[2 * j];
            ones_above[j] = data[2 * j] && mon[j];
            ones_below[j] = data[2 * j] && !mon[j];
            if (ones[j]) begin
                ref_delta = mon[j] ? ref_delta + 5'sd1 : ref_delta - 5'sd1;
                tap_delta = (mon[j] == previous) ? tap_delta + 5'sd1 : tap_delta - 5'sd1;
            end
        end
    end

    logic signed [12:0] tap_sum, ref_sum;

    assign tap_sum = $signed({3'b000, tap_acc}) + 13'(tap_delta);
    assign ref_sum = $signed({ref_acc[11], ref_acc}) + 13'(ref_delta);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tap_acc   <= 10'd384;
            ref_acc   <= 12'd1024;
            last_bit  <= 1'b0;
            seen_one  <= 1'b0;
            seen_zero <= 1'b0;
            pinned    <= 1'b0;
        end else begin
            if (valid) last_bit <= data[15];

            if (start) begin
                seen_one  <= 1'b0;
                seen_zero <= 1'b0;
                pinned    <= 1'b0;
            end

            if (load) begin
                tap_acc <= {load_tap, 4'd0};
                ref_acc <= load_ref[7] ? 12'd0 - {1'b0, load_ref[6:0], 4'd0} : {1'b0, load_ref[6:0], 4'd0};
            end else if (adapt && valid) begin
                if (tap_sum < 0)          tap_acc <= '0;
                else if (tap_sum > 1023)  tap_acc <= 10'd1023;
                else                      tap_acc <= tap_sum[9:0];

                if (ref_sum < 16) begin
                    ref_acc <= ref_sum < 0 ? 12'd0 : ref_sum[11:0];
                    pinned  <= 1'b1;
                end else if (ref_sum >= 13'sd2032) begin
                    ref_acc <= REF_TOP;
                    pinned  <= 1'b1;
                end else
                    ref_acc <= ref_sum[11:0];

                if (|ones_above) seen_one  <= 1'b1;
                if (|ones_below) seen_zero <= 1'b1;
            end
        end

    assign tap     = tap_acc[9:4];
    assign toggled = seen_one && seen_zero;

    // reference out in sign and magnitude
    logic [7:0] ref_whole;

    assign ref_whole = ref_acc[11:4];
    assign ref_code  = ref_whole[7] ? {1'b1, 7'(8'd0 - ref_whole)} : ref_whole;

endmodule
