`timescale 1ns / 1ps

module selfcheck;

    // stand-in link, in arbitrary millivolts and delay codes
    localparam int LEVEL = 200;
    localparam int H1 = 70;
    localparam int TAP_STEP = 2;
    localparam int REF_STEP = 2;
    localparam int NOISE = 10;
    localparam int LATENCY = 3;

    logic        clk_ctl = 1'b0, wclk = 1'b0, rst_n = 1'b0, por_n = 1'b0;
    logic [63:0] dq_word;
    logic [31:0] mon_word;
    logic [6:0]  dly_code;
    logic        dly_load;
    logic [47:0] tap_code;
    logic [63:0] ref_code;
    logic        pd, busy, done, fail;
    logic [7:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0, reg_rdata;
    logic        reg_write = 1'b0, reg_read = 1'b0;

    bytelane dut (.*);

    always #5 clk_ctl = ~clk_ctl;

    logic wclk_run = 1'b1;

    initial begin
        #1.3;
        forever begin
            #2.5;
            if (wclk_run) wclk = ~wclk;
            else          wclk = 1'b0;
        end
    end

    // link settings of the case running
    int  ui_codes = 50, width = 20, phase = 10;
    bit  dead = 1'b0, monitor_stuck = 1'b0, zero_fails = 1'b0;

    // the eye opens unevenly once the tap has adapted
    int  open_low = 0, open_high = 0;

    function automatic int opened_low();
        return int'(tap_code[5:0]) >= 30 ? open_low : 0;
    endfunction

    function automatic int opened_high();
        return int'(tap_code[5:0]) >= 30 ? open_high : 0;
    endfunction
    integer seed = 1;
    int  applied_code = 0;

    // uneven delay steps in picoseconds, in place of the codes per UI, for the corner-like cases
    localparam real UI_PS = 625.0;
    bit  uneven = 1'b0;
    real delay_ps [128];
    real window_ps = 0.0, offset_ps = 0.0;

    task automatic set_steps(input real step_ps, input real spread);
        delay_ps[0] = 0.0;
        for (int c = 1; c < 128; c++)
            delay_ps[c] = delay_ps[c - 1] + step_ps * (1.0 + ((c / 16) % 2 == 1 ? spread : -spread));
    endtask

    function automatic bit passes(int code);
        real late;
        if (dead) return 1'b0;
        if (uneven) begin
            late = delay_ps[code] - offset_ps;
            return late - UI_PS * $floor(late / UI_PS) < window_ps;
        end
        return ((code - phase + opened_low()) % ui_codes + ui_codes) % ui_codes < width + opened_low() + opened_high();
    endfunction

    // the whole passing run nearest mid-range, in twice its centre
    function automatic int centre_of_runs();
        int best, start;
        best  = -1000;
        start = -1;
        for (int c = 0; c <= 128; c++)
            if (c < 128 && passes(c)) begin
                if (start < 0) start = c;
            end else if (start >= 0) begin
                if (start > 0 && c < 128 && (start + c - 1 - 127) ** 2 < (best - 127) ** 2) best = start + c - 1;
                start = -1;
            end
        return best;
    endfunction

    function automatic int centre_expected();
        real best, centre;
        best = -1000.0;
        for (int k = -3; k < 4; k++) begin
            centre = phase + (width - 1 - opened_low() + opened_high()) / 2.0 + k * ui_codes;
            if (centre >= 0 && centre <= 127 && (centre - 63.5) ** 2 < (best - 63.5) ** 2) best = centre;
        end
        return int'(best * 2);
    endfunction

    // the line takes a code a few strobe periods after dly_load rises
    always @(posedge dly_load) begin
        #6;
        applied_code = dly_code;
    end

    // code steps are checked as the line would see them
    int step_errors = 0;
    logic [6:0] last_code = '0;

    always @(dly_code)
        if (rst_n) begin
            if (dly_load) step_errors++;
            if (dly_code != last_code + 7'd1 && dly_code != last_code - 7'd1) step_errors++;
            last_code = dly_code;
        end

    // one prbs7 stream per bit, each at its own offset, with the deserialiser latency in words
    logic [6:0]  state [8];
    logic        previous [8];
    logic [7:0]  pipe_data [8][LATENCY];
    logic [3:0]  pipe_mon [8][LATENCY];

    initial
        for (int i = 0; i < 8; i++) begin
            state[i]    = 7'h7f;
            previous[i] = 1'b0;
            for (int n = 0; n < 17 * i + 3; n++) state[i] = {state[i][5:0], state[i][6] ^ state[i][5]};
            for (int n = 0; n < LATENCY; n++) begin
                pipe_data[i][n] = '0;
                pipe_mon[i][n]  = '0;
            end
        end

    function automatic int ref_level(logic [7:0] code);
        return code[7] ? -REF_STEP * int'(code[6:0]) : REF_STEP * int'(code[6:0]);
    endfunction

    always @(posedge wclk) begin
        for (int i = 0; i < 8; i++) begin
            logic [7:0] bits;
            logic [3:0] mon;
            bit         good;
            good = passes(applied_code);
            for (int k = 0; k < 8; k++) begin
                logic bit_sent;
                int   summer;
                bit_sent   = state[i][6] ^ state[i][5];
                state[i]   = {state[i][5:0], bit_sent};
                summer     = (bit_sent ? LEVEL : -LEVEL)
                           + (H1 - TAP_STEP * int'(tap_code[6 * i +: 6])) * (previous[i] ? 1 : -1)
                           + int'($unsigned($random(seed)) % (2 * NOISE + 1)) - NOISE;
                bits[k]    = good ? bit_sent : zero_fails ? 1'b0 : $random(seed) & 1;
                if (k % 2 == 0)
                    mon[k / 2] = monitor_stuck ? 1'b0
                               : good ? summer > ref_level(ref_code[8 * i +: 8]) : $random(seed) & 1;
                previous[i] = bit_sent;
            end
            dq_word[8 * i +: 8]  <= pipe_data[i][LATENCY - 1];
            mon_word[4 * i +: 4] <= pipe_mon[i][LATENCY - 1];
            for (int n = LATENCY - 1; n > 0; n--) begin
                pipe_data[i][n] = pipe_data[i][n - 1];
                pipe_mon[i][n]  = pipe_mon[i][n - 1];
            end
            pipe_data[i][0] = bits;
            pipe_mon[i][0]  = mon;
        end
    end

    // a lone FIFO, its word clock driven by the cases below
    logic        lone_wclk = 1'b0, lone_run = 1'b0;
    logic [11:0] sent = '0, last_second = '0;
    logic [15:0] fifo_data;
    logic [7:0]  fifo_mon;
    logic        fifo_valid, fifo_lost;
    int          fifo_lost_count = 0, fifo_gaps = 0, fifo_bad_pairs = 0, fifo_words_stopped = 0;
    bit          fifo_started = 1'b0;

    always @(posedge lone_wclk) sent <= sent + 1'b1;

    task automatic run_lone_wclk(input realtime half_period, input int edges);
        lone_run = 1'b1;
        repeat (edges) #(half_period) lone_wclk = ~lone_wclk;
        lone_run = 1'b0;
    endtask

    rdfifo fifo_under_test (
        .wclk      (lone_wclk),
        .rst_n     (rst_n),
        .data_in   (sent[7:0]),
        .mon_in    (sent[11:8]),
        .clk_ctl   (clk_ctl),
        .rst_ctl_n (rst_n),
        .data_out  (fifo_data),
        .mon_out   (fifo_mon),
        .valid     (fifo_valid),
        .lost      (fifo_lost)
    );

    always @(posedge clk_ctl) begin
        if (fifo_lost) fifo_lost_count++;
        if (fifo_valid) begin
            logic [11:0] first, second;
            first  = {fifo_mon[3:0], fifo_data[7:0]};
            second = {fifo_mon[7:4], fifo_data[15:8]};
            if (!lone_run) fifo_words_stopped++;
            if (second != first + 1'b1) fifo_bad_pairs++;
            if (fifo_started && first != last_second + 1'b1) fifo_gaps++;
            last_second  = second;
            fifo_started = 1'b1;
        end
    end

    // register bus
    task automatic write_register(input logic [7:0] address, input logic [15:0] value);
        @(negedge clk_ctl);
        reg_addr  = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge clk_ctl);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address, output logic [15:0] value);
        @(negedge clk_ctl);
        reg_addr = address;
        reg_read = 1'b1;
        @(negedge clk_ctl);
        reg_read = 1'b0;
        value    = reg_rdata;
    endtask

    task automatic wait_idle(input int limit, output int waited);
        waited = 0;
        @(negedge clk_ctl);
        while (busy && waited < limit) begin
            @(negedge clk_ctl);
            waited++;
        end
    endtask

    int failures = 0, cases = 0;

    task automatic judge(input string name, input bit ok, input string detail);
        cases++;
        if (!ok) failures++;
        $display("case %-24s %s  %s", name, ok ? "pass" : "MISS", detail);
    endtask

    task automatic cold_training(input string name, input bit expect_pass);
        logic [15:0] status, cycles, ui;
        int waited, chosen, target, tap0, ref0;
        write_register(8'h00, 16'h0001);
        wait_idle(20000, waited);
        read_register(8'h01, status);
        read_register(8'h29, cycles);
        read_register(8'h04, ui);
        chosen = dly_code;
        target = uneven ? centre_of_runs() : centre_expected();
        tap0   = tap_code[5:0];
        ref0   = ref_code[7:0];
        if (expect_pass)
            judge(name, done && !fail && status[7:4] == 9 && (2 * chosen - target) <= 2 && (target - 2 * chosen) <= 2
                  && cycles <= 4000 && (uneven || ui == ui_codes),
                  $sformatf("code %0d centre %0.1f ui %0d cycles %0d tap %0d ref %0d status %h",
                            chosen, target / 2.0, ui, cycles, tap0, ref0, status));
        else
            judge(name, !done && fail && !status[11],
                  $sformatf("phase %0d cycles %0d status %h", status[7:4], cycles, status));
    endtask

    logic [15:0] value;
    int waited;

    initial begin
        #20ms;
        $fatal(1, "selfcheck did not finish");
    end

    initial begin
        dq_word  = '0;
        mon_word = '0;
        #53 rst_n = 1'b1;
        por_n = 1'b1;
        repeat (10) @(negedge clk_ctl);

        // the lone FIFO at exactly twice the read rate loses nothing at any phase
        for (int step = 0; step < 20; step++) begin
            @(posedge clk_ctl);
            if (step > 0) #(step * 0.5);
            run_lone_wclk(2.5, 400);
            repeat (10) @(negedge clk_ctl);
        end
        judge("fifo_locked_phases", fifo_lost_count == 0 && fifo_gaps == 0 && fifo_bad_pairs == 0,
              $sformatf("%0d pairs lost, %0d gaps, %0d bad pairs over 20 phases", fifo_lost_count, fifo_gaps,
                        fifo_bad_pairs));

        // written 4% too fast it loses pairs, each flagged, and gives nothing once its clock stops
        fifo_lost_count    = 0;
        fifo_gaps          = 0;
        fifo_words_stopped = 0;
        run_lone_wclk(2.4, 12500);
        repeat (20) @(negedge clk_ctl);
        fifo_words_stopped = 0;
        repeat (200) @(negedge clk_ctl);
        judge("fifo_lost_flagged", fifo_lost_count > 0 && fifo_gaps == fifo_lost_count && fifo_bad_pairs == 0
              && fifo_words_stopped == 0,
              $sformatf("%0d pairs lost, %0d gaps, %0d bad pairs, %0d words with wclk stopped",
                        fifo_lost_count, fifo_gaps, fifo_bad_pairs, fifo_words_stopped));

        // window in the middle of the range
        ui_codes = 50; width = 20; phase = 10;
        cold_training("cold_mid", 1'b1);
        judge("lms_tap", tap_code[5:0] >= 33 && tap_code[5:0] <= 37 && tap_code[47:42] >= 33 && tap_code[47:42] <= 37,
              $sformatf("tap0 %0d tap7 %0d, %0d expected", tap_code[5:0], tap_code[47:42], H1 / TAP_STEP));
        judge("lms_level", ref_code[7:0] >= 97 && ref_code[7:0] <= 103,
              $sformatf("ref0 %0d, %0d expected", ref_code[7:0], LEVEL / REF_STEP));
        judge("code_steps", step_errors == 0, $sformatf("%0d steps not of one code with dly_load low", step_errors));

        // the eye widens by 7 codes below and 2 above during adaptation
        open_low = 7; open_high = 2;
        cold_training("cold_eye_opens", 1'b1);
        open_low = 0; open_high = 0;

        // failing codes that deliver only zeros, as a DFE stuck on its tap does
        zero_fails = 1'b1;
        cold_training("cold_zero_fails", 1'b1);
        zero_fails = 1'b0;

        // fragments of one window at both ends of the range
        ui_codes = 60; width = 26; phase = 107;
        cold_training("cold_straddle_0", 1'b1);
        ui_codes = 62; width = 30; phase = 100;
        cold_training("cold_straddle_127", 1'b1);
        ui_codes = 40; width = 12; phase = 3;
        cold_training("cold_narrow_ss", 1'b1);
        ui_codes = 63; width = 40; phase = 20;
        cold_training("cold_wide_ff", 1'b1);

        // uneven steps, about 28 codes per UI like ss and 56 like ff
        uneven = 1'b1;
        set_steps(22.5, 0.15);
        window_ps = 280.0; offset_ps = 150.0;
        cold_training("cold_uneven_ss", 1'b1);
        set_steps(11.2, 0.15);
        window_ps = 300.0; offset_ps = 500.0;
        cold_training("cold_uneven_ff", 1'b1);
        uneven = 1'b0;

        // longest path: sweep down from 127, then the far window instance
        write_register(8'h02, 16'd64);
        repeat (250) @(negedge clk_ctl);
        ui_codes = 64; width = 40; phase = 75;
        cold_training("cold_longest", 1'b1);

        // margin scan over the reference at the trained code on DQ 5
        write_register(8'h30, {1'b0, 7'(dly_code), 1'b0, 7'(dly_code)});
        write_register(8'h31, 16'h7f00);
        write_register(8'h32, 16'h0f01);
        write_register(8'h33, 16'h00a5);
        write_register(8'h00, 16'h0008);
        begin
            logic [15:0] count_first, count_last, point_last;
            int points;
            points = 0;
            waited = 0;
            do begin
                read_register(8'h01, value);
                waited++;
                if (value[9]) begin
                    read_register(8'h34, point_last);
                    read_register(8'h35, count_last);
                    if (points == 0) count_first = count_last;
                    points++;
                end
            end while ((value[8] || value[9]) && waited < 20000);
            judge("scan_counts", points == 10 && count_first == 0 && count_last > 420 && count_last < 610
                  && point_last[15:8] == 8'h7f && ref_code[47:40] != 8'h7f && dly_load,
                  $sformatf("%0d points, ref 0: %0d, ref 127: %0d of 1024", points, count_first, count_last));
        end

        // abort part way through a long scan
        begin
            logic [6:0] trained;
            trained = dly_code;
            write_register(8'h30, {1'b0, 7'(dly_code - 7'd20), 1'b0, 7'(dly_code + 7'd20)});
            write_register(8'h00, 16'h0008);
            repeat (400) @(negedge clk_ctl);
            write_register(8'h00, 16'h0020);
            repeat (300) @(negedge clk_ctl);
            read_register(8'h01, value);
            judge("scan_abort", fail && !value[8] && !value[9] && dly_code == trained && dly_load,
                  $sformatf("code %0d, %0d before, status %h", dly_code, trained, value));
        end

        // sleep with the word clock stopped, which restarts late in the wake-up
        write_register(8'h00, 16'h0004);
        repeat (5) @(negedge clk_ctl);
        wclk_run = 1'b0;
        repeat (300) @(negedge clk_ctl);
        write_register(8'h00, 16'h0002);
        repeat (60) @(negedge clk_ctl);
        wclk_run = 1'b1;
        wait_idle(2000, waited);
        read_register(8'h01, value);
        begin
            logic [15:0] cycles;
            read_register(8'h29, cycles);
            judge("wake_wclk_late", done && !fail && !value[3] && cycles <= 200 && !pd,
                  $sformatf("cycles %0d status %h", cycles, value));
        end

        // wake-up with no word clock at all
        write_register(8'h00, 16'h0004);
        wclk_run = 1'b0;
        repeat (20) @(negedge clk_ctl);
        write_register(8'h00, 16'h0002);
        wait_idle(2000, waited);
        read_register(8'h01, value);
        judge("wake_no_wclk", !done && fail && value[11] && value[7:4] == 2,
              $sformatf("status %h after %0d cycles", value, waited));
        wclk_run = 1'b1;

        // the eye moved while asleep, so the check falls back to cold training
        cold_training("cold_before_move", 1'b1);
        write_register(8'h00, 16'h0004);
        ui_codes = 50; width = 20; phase = 0;
        write_register(8'h00, 16'h0002);
        wait_idle(20000, waited);
        read_register(8'h01, value);
        judge("wake_fallback", done && !fail && value[3] && 2 * int'(dly_code) - centre_expected() <= 2
              && centre_expected() - 2 * int'(dly_code) <= 2,
              $sformatf("code %0d status %h", dly_code, value));

        // closed eye at every code
        dead = 1'b1;
        cold_training("cold_dead_link", 1'b0);
        dead = 1'b0;

        // a monitor that never toggles fails the adapt phase
        monitor_stuck = 1'b1;
        cold_training("cold_monitor_stuck", 1'b0);
        read_register(8'h01, value);
        judge("monitor_stuck_phase", value[7:4] == 6, $sformatf("phase %0d", value[7:4]));
        monitor_stuck = 1'b0;

        // abort part way, then a new training clears fail
        write_register(8'h00, 16'h0001);
        repeat (300) @(negedge clk_ctl);
        write_register(8'h00, 16'h0020);
        repeat (3) @(negedge clk_ctl);
        read_register(8'h01, value);
        judge("abort", !busy && fail && !done && dly_load, $sformatf("status %h", value));
        cold_training("cold_after_abort", 1'b1);

        // a controller reset keeps the code, with dly_load low until the reset is released
        begin
            logic [6:0] trained;
            logic       held;
            trained = dly_code;
            rst_n   = 1'b0;
            repeat (5) @(negedge clk_ctl);
            held  = dly_code == trained && !dly_load;
            rst_n = 1'b1;
            repeat (10) @(negedge clk_ctl);
            judge("reset_holds_code", held && dly_code == trained && applied_code == trained && dly_load && !busy,
                  $sformatf("code %0d, %0d before, dly_load %0d", dly_code, trained, dly_load));
        end

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures != 0) $fatal(1, "%0d of %0d cases missed", failures, cases);
        $finish(0);
    end

endmodule
