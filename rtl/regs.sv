module regs (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        reg_addr,
    input  logic [15:0]       reg_wdata,
    input  logic              reg_write,
    input  logic              reg_read,
    output logic [15:0]       reg_rdata,

    output logic              cmd_cold,
    output logic              cmd_wake,
    output logic              cmd_sleep,
    output logic              cmd_scan,
    output logic              cmd_clear,
    output logic              cmd_abort,
    output logic              write_dly,
    output logic [7:0]        write_tap,
    output logic [7:0]        write_ref,
    output logic              count_read,

    output logic [6:0]        dly_stored,
    output logic [5:0]        tap_preset,
    output logic [7:0]        ref_preset,
    output logic [7:0]        wake_wait,
    output logic [7:0][5:0]   tap_stored,
    output logic [7:0][7:0]   ref_stored,
    output logic [15:0]       scan_dly,
    output logic [15:0]       scan_ref,
    output logic [15:0]       scan_step,
    output logic [15:0]       scan_cfg,

    input  logic              store,
    input  logic [15:0]       status,
    input  logic [6:0]        dly_code,
    input  logic [7:0]        ui_codes,
    input  logic [7:0][5:0]   tap_code,
    input  logic [7:0][7:0]   ref_code,
    input  logic [7:0][15:0]  errors,
    input  logic [15:0]       words,
    input  logic [15:0]       cycles,
    input  logic [15:0]       scan_point,
    input  logic [15:0]       scan_count
);

    localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h01, DLY = 8'h02, DLY_STORED = 8'h03, UI_CODES = 8'h04,
                           TAP_PRESET = 8'h05, REF_PRESET = 8'h06, WAKE_WAIT = 8'h07, TAP = 8'h08,
                           REF = 8'h10, STORED = 8'h18, ERRORS = 8'h20, WORDS = 8'h28, CYCLES = 8'h29,
                           SCAN_DLY = 8'h30, SCAN_REF = 8'h31, SCAN_STEP = 8'h32, SCAN_CFG = 8'h33,
                           SCAN_POINT = 8'h34, SCAN_COUNT = 8'h35;

    logic [2:0] bit_index;
    logic [4:0] group;
    logic       ctrl_write;

    assign bit_index  = reg_addr[2:0];
    assign group      = reg_addr[7:3];
    assign ctrl_write = reg_write && reg_addr == CTRL;

    // commands last one cycle
    assign cmd_cold   = ctrl_write && reg_wdata[0];
    assign cmd_wake   = ctrl_write && reg_wdata[1];
    assign cmd_sleep  = ctrl_write && reg_wdata[2];
    assign cmd_scan   = ctrl_write && reg_wdata[3];
    assign cmd_clear  = ctrl_write && reg_wdata[4];
    assign cmd_abort  = ctrl_write && reg_wdata[5];
    assign write_dly  = reg_write && reg_addr == DLY;
    assign count_read = reg_read && reg_addr == SCAN_COUNT;

    always_comb
        for (int i = 0; i < 8; i++) begin
            write_tap[i] = reg_write && group == TAP[7:3] && bit_index == 3'(i);
            write_ref[i] = reg_write && group == REF[7:3] && bit_index == 3'(i);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dly_stored <= '0;
            tap_preset <= 6'd24;
            ref_preset <= 8'h40;
            wake_wait  <= 8'd40;
            tap_stored <= {8{6'd24}};
            ref_stored <= {8{8'h40}};
            scan_dly   <= 16'h7f00;
            scan_ref   <= 16'h7fff;
            scan_step  <= 16'h0101;
            scan_cfg   <= 16'h00a0;
        end else if (store) begin
            dly_stored <= dly_code;
            tap_stored <= tap_code;
            ref_stored <= ref_code;
        end else if (reg_write)
            case (reg_addr)
                DLY_STORED: dly_stored <= reg_wdata[6:0];
                TAP_PRESET: tap_preset <= reg_wdata[5:0];
                REF_PRESET: ref_preset <= reg_wdata[7:0];
                WAKE_WAIT:  wake_wait  <= reg_wdata[7:0];
                SCAN_DLY:   scan_dly   <= reg_wdata & 16'h7f7f;
                SCAN_REF:   scan_ref   <= reg_wdata;
                SCAN_STEP:  scan_step  <= reg_wdata & 16'h0f0f;
                SCAN_CFG:   scan_cfg   <= reg_wdata & 16'h00f7;
                default:
                    if (group == STORED[7:3]) begin
                        tap_stored[bit_index] <= reg_wdata[5:0];
                        ref_stored[bit_index] <= reg_wdata[15:8];
                    end
            endcase

    // read data is registered and held until the next read
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else if (reg_read) begin
            reg_rdata <= '0;
            case (reg_addr)
                STATUS:     reg_rdata <= status;
                DLY:        reg_rdata <= {9'd0, dly_code};
                DLY_STORED: reg_rdata <= {9'd0, dly_stored};
                UI_CODES:   reg_rdata <= {8'd0, ui_codes};
                TAP_PRESET: reg_rdata <= {10'd0, tap_preset};
                REF_PRESET: reg_rdata <= {8'd0, ref_preset};
                WAKE_WAIT:  reg_rdata <= {8'd0, wake_wait};
                WORDS:      reg_rdata <= words;
                CYCLES:     reg_rdata <= cycles;
                SCAN_DLY:   reg_rdata <= scan_dly;
                SCAN_REF:   reg_rdata <= scan_ref;
                SCAN_STEP:  reg_rdata <= scan_step;
                SCAN_CFG:   reg_rdata <= scan_cfg;
                SCAN_POINT: reg_rdata <= scan_point;
                SCAN_COUNT: reg_rdata <= scan_count;
                default:
                    case (group)
                        TAP[7:3]:    reg_rdata <= {10'd0, tap_code[bit_index]};
                        REF[7:3]:    reg_rdata <= {8'd0, ref_code[bit_index]};
                        STORED[7:3]: reg_rdata <= {ref_stored[bit_index], 2'd0, tap_stored[bit_index]};
                        ERRORS[7:3]: reg_rdata <= errors[bit_index];
                        default:     reg_rdata <= '0;
                    endcase
            endcase
        end

endmodule
