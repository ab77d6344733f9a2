`timescale 1ns / 1ps

module reset_test;

    logic        clk_ctl = 1'b0, wclk = 1'b0, rst_n = 1'b1, por_n = 1'b1;
    logic [63:0] dq_word = 64'h0f1e_2d3c_4b5a_6978;
    logic [31:0] mon_word = 32'h5a5a_a5a5;
    logic [6:0]  dly_code;
    logic        dly_load;
    logic [47:0] tap_code;
    logic [63:0] ref_code;
    logic        pd, busy, done, fail;
    logic [7:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0, reg_rdata;
    logic        reg_write = 1'b0, reg_read = 1'b0;

    bytelane dut (.*);

    logic wclk_run = 1'b1;

    always #5 clk_ctl = ~clk_ctl;

    initial begin
        #1.7;
        forever #2.5 wclk = wclk_run ? ~wclk : 1'b0;
    end

    // every output bit that is not 0 or 1, sampled once a cycle
    int unknowns = 0;

    function automatic int unknown_bits(input logic [255:0] outputs);
        int count = 0;
        for (int i = 0; i < 256; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    // each register is read in turn, so an unknown one shows on reg_rdata
    task automatic count_cycles(input int cycles);
        for (int n = 0; n < cycles; n++) begin
            @(negedge clk_ctl);
            reg_addr = 8'(n % 64);
            reg_read = 1'b1;
            unknowns += unknown_bits({dly_code, dly_load, tap_code, ref_code, pd, busy, done, fail, reg_rdata,
                                      116'd0});
        end
        @(negedge clk_ctl);
        reg_read = 1'b0;
    endtask

    task automatic reset_pulse(input bit power_on);
        @(negedge clk_ctl);
        rst_n = 1'b0;
        if (power_on) por_n = 1'b0;
        repeat (5) @(negedge clk_ctl);
        rst_n = 1'b1;
        por_n = 1'b1;
    endtask

    // the power-on reset first, then the controller reset alone, which keeps the strobe code
    initial begin
        repeat (3) @(negedge clk_ctl);
        reset_pulse(1'b1);
        count_cycles(200);

        wclk_run = 1'b0;
        repeat (3) @(negedge clk_ctl);
        reset_pulse(1'b0);
        count_cycles(200);

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
