// Vesra loop controller, clocked by REF. On enable it starts the bias, holds the filter at VMID, releases
// the divider and finds the band by counting FB_MON over 256 reference cycles per step, in a binary search
// that ends with a count of the neighbouring band. It then closes the loop, declares lock after 64 cycles
// with LOCK high and the phase inside the lock window, steps the band towards the middle of the tuning
// window when VT_HI or VT_LO persists, and restarts from the preset on loss of lock or, through a watchdog
// clocked by FB_MON, a stopped REF.

module vesra_ctrl #(
    parameter int PRESET_CYCLES = 256,
    parameter int SETTLE_CYCLES = 128,
    parameter int COUNT_CYCLES = 256,
    parameter int END_TOLERANCE = 2,
    parameter int FAST_HOLD_CYCLES = 64,
    parameter int LOCK_CYCLES = 64,
    parameter int WINDOW_CYCLES = 4,
    parameter int ACQUIRE_CYCLES = 2048,
    parameter int VT_CYCLES = 16,
    parameter int HOLDOFF_CYCLES = 8192,
    parameter int LOL_LIMIT = 4,
    parameter int FB_TOLERANCE = 1,
    parameter int WATCHDOG_CYCLES = 128,
    parameter logic [3:0] RESET_CTRL = 4'b0000,
    parameter logic [4:0] RESET_DIV_N = 5'd16,
    parameter logic [4:0] RESET_CP_CODE = 5'd16,
    parameter logic [3:0] RESET_BAND = 4'd8
) (
    input  logic        REF,
    input  logic        RST_N,

    // analog blocks
    input  logic        LOCK,
    input  logic        VT_HI,
    input  logic        VT_LO,
    input  logic        WIN_HI,
    input  logic        WIN_LO,
    input  logic        FB_MON,
    output logic        BIAS_EN,
    output logic        PRESET,
    output logic        CP_EN,
    output logic        RSTB,
    output logic        DIV_RSTB,
    output logic [4:0]  DIV_N,
    output logic [4:0]  CP_CODE,
    output logic [14:0] BAND_T,
    output logic        BAND_FAST,

    // register port
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata
);
    localparam logic [7:0] TARGET = 8'(COUNT_CYCLES / 8);
    // the FB_MON check while locked counts over a fixed 512 cycles, whatever the search's count
    localparam logic [7:0] MONITOR_TARGET = 8'd64;
    localparam logic [3:0] FIRST_TRIAL = 4'd8;

    localparam logic [2:0] ADDR_CTRL = 3'd0;
    localparam logic [2:0] ADDR_DIV_N = 3'd1;
    localparam logic [2:0] ADDR_CP_CODE = 3'd2;
    localparam logic [2:0] ADDR_BAND = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [2:0] ADDR_COUNT = 3'd5;

    typedef enum logic [3:0] {
        IDLE, START, SETTLE, COUNT, DECIDE, ACQUIRE, LOCKED, FAIL, REF_WAIT
    } state_t;

    logic rst_n;

    // synchronised inputs
    logic       lock_s, vt_hi_s, vt_lo_s, win_hi_s, win_lo_s, caught, caught_s, ref_lost_fb, ref_lost_s;
    logic [3:0] gray_fb, gray_s;

    // FB_MON counting
    logic [3:0] fb_bin, fb_last, fb_delta;
    logic [7:0] window_count, count_final, last_count;
    logic [8:0] fb_timer;
    logic [7:0] heartbeat_count;

    // registers
    logic       enable, band_manual, cp_manual, track_enable;
    logic [4:0] div_n, cp_manual_code;
    logic [3:0] band_override;
    logic       locked, lol, ref_lost, cal_done, cal_fail, bad_n;
    logic       div_n_legal, div_n_new;

    // sequencer
    state_t      state;
    logic [15:0] timer;
    logic [3:0]  band, band_in_use;
    logic [1:0]  bit_index;
    logic [3:0]  sar_result, trial, result_new, lo_band;
    logic        neighbour, measure_hi, has_hi, kept;
    logic [7:0]  count_lo, count_hi;
    logic [8:0]  dist_lo, dist_hi;
    logic        pick_hi;
    logic [6:0]  good_run;
    logic        good, in_window;
    logic [2:0]  out_run;
    logic [15:0] low_history;
    logic [4:0]  low_count, low_count_next;
    logic [4:0]  hi_run, lo_run;
    logic        fb_wrong;

    vesra_reset_sync reset_sync (.clk(REF), .rst_n(RST_N), .rst_sync_n(rst_n));

    // input synchronisers
    vesra_sync #(.WIDTH(5)) status_in (
        .clk(REF), .rst_n(rst_n), .d({LOCK, VT_HI, VT_LO, WIN_HI, WIN_LO}),
        .q({lock_s, vt_hi_s, vt_lo_s, win_hi_s, win_lo_s}));
    vesra_lock_catch lock_catch (.clk(REF), .rst_n(rst_n), .lock(LOCK), .caught(caught));
    vesra_sync #(.WIDTH(1), .RESET_VALUE(1'b1)) caught_in (
        .clk(REF), .rst_n(rst_n), .d(caught), .q(caught_s));

    // FB_MON domain
    vesra_fb_domain #(.WATCHDOG_CYCLES(WATCHDOG_CYCLES)) fb_domain (
        .fb_mon(FB_MON), .rst_n(RST_N), .heartbeat(heartbeat_count[7]),
        .count_gray(gray_fb), .ref_lost(ref_lost_fb));
    vesra_sync #(.WIDTH(5)) fb_in (
        .clk(REF), .rst_n(rst_n), .d({ref_lost_fb, gray_fb}), .q({ref_lost_s, gray_s}));

    // FB_MON edges since the last cycle
    assign fb_bin = {gray_s[3], gray_s[3] ^ gray_s[2], gray_s[3] ^ gray_s[2] ^ gray_s[1],
                     gray_s[3] ^ gray_s[2] ^ gray_s[1] ^ gray_s[0]};
    assign fb_delta = fb_bin - fb_last;
    always_comb begin
        if ({1'b0, window_count} + {5'd0, fb_delta} > 9'd255)
            count_final = 8'd255;
        else
            count_final = window_count + {4'd0, fb_delta};
    end

    always_ff @(posedge REF or negedge rst_n) begin
        if (!rst_n) begin
            fb_last <= '0;
            heartbeat_count <= '0;
        end else begin
            fb_last <= fb_bin;
            heartbeat_count <= heartbeat_count + 8'd1;
        end
    end

    // register writes
    assign div_n_legal = reg_wdata >= 8'd12 && reg_wdata <= 8'd20;
    assign div_n_new = reg_we && reg_addr == ADDR_DIV_N && div_n_legal && reg_wdata[4:0] != div_n;

    always_ff @(posedge REF or negedge rst_n) begin
        if (!rst_n) begin
            {track_enable, cp_manual, band_manual, enable} <= RESET_CTRL;
            div_n <= RESET_DIV_N;
            cp_manual_code <= RESET_CP_CODE;
            band_override <= RESET_BAND;
            bad_n <= 1'b0;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CTRL: {track_enable, cp_manual, band_manual, enable} <= reg_wdata[3:0];
                ADDR_DIV_N:
                    if (div_n_legal) begin
                        div_n <= reg_wdata[4:0];
                        bad_n <= 1'b0;
                    end else begin
                        bad_n <= 1'b1;
                    end
                ADDR_CP_CODE:
                    if (reg_wdata < 8'd12)
                        cp_manual_code <= 5'd12;
                    else if (reg_wdata > 8'd20)
                        cp_manual_code <= 5'd20;
                    else
                        cp_manual_code <= reg_wdata[4:0];
                ADDR_BAND: band_override <= reg_wdata[3:0];
                default: ;
            endcase
        end
    end

    // band search arithmetic
    assign kept = count_final < TARGET;
    assign result_new = kept ? trial : sar_result;
    assign dist_lo = count_lo >= TARGET ? {1'b0, count_lo - TARGET} : {1'b0, TARGET - count_lo};
    assign dist_hi = count_hi >= TARGET ? {1'b0, count_hi - TARGET} : {1'b0, TARGET - count_hi};
    assign pick_hi = has_hi && dist_hi < dist_lo;

    // lock checks
    assign in_window = !win_hi_s && !win_lo_s;
    assign good = lock_s && !caught_s && in_window;
    assign low_count_next = low_count + {4'd0, caught_s} - {4'd0, low_history[15]};
    assign fb_wrong = count_final > MONITOR_TARGET + 8'(FB_TOLERANCE) ||
                      count_final < MONITOR_TARGET - 8'(FB_TOLERANCE);

    // sequencer
    always_ff @(posedge REF or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            band <= FIRST_TRIAL;
            bit_index <= 2'd3;
            sar_result <= '0;
            trial <= FIRST_TRIAL;
            neighbour <= 1'b0;
            measure_hi <= 1'b0;
            has_hi <= 1'b0;
            lo_band <= '0;
            count_lo <= '0;
            count_hi <= '0;
            window_count <= '0;
            last_count <= '0;
            fb_timer <= '0;
            good_run <= '0;
            out_run <= '0;
            low_history <= '0;
            low_count <= '0;
            hi_run <= '0;
            lo_run <= '0;
            locked <= 1'b0;
            lol <= 1'b0;
            ref_lost <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
            timer <= '0;
            locked <= 1'b0;
            lol <= 1'b0;
            ref_lost <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else if (ref_lost_s && state != IDLE) begin
            state <= REF_WAIT;
            ref_lost <= 1'b1;
            locked <= 1'b0;
        end else if (div_n_new && state != IDLE) begin
            state <= START;
            timer <= '0;
            locked <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= START;
                    timer <= '0;
                end

                // preset and bias settling
                START: begin
                    locked <= 1'b0;
                    cal_done <= 1'b0;
                    cal_fail <= 1'b0;
                    band <= FIRST_TRIAL;
                    trial <= FIRST_TRIAL;
                    sar_result <= '0;
                    bit_index <= 2'd3;
                    neighbour <= 1'b0;
                    timer <= timer + 16'd1;
                    if (timer == 16'(PRESET_CYCLES - 1)) begin
                        timer <= '0;
                        good_run <= '0;
                        if (band_manual)
                            state <= ACQUIRE;
                        else
                            state <= SETTLE;
                    end
                end

                // band search
                SETTLE: begin
                    timer <= timer + 16'd1;
                    if (timer == 16'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        window_count <= '0;
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    window_count <= count_final;
                    timer <= timer + 16'd1;
                    if (timer == 16'(COUNT_CYCLES - 1)) begin
                        timer <= '0;
                        last_count <= count_final;
                        state <= SETTLE;
                        if (neighbour) begin
                            if (measure_hi)
                                count_hi <= count_final;
                            else
                                count_lo <= count_final;
                            state <= DECIDE;
                        end else if (bit_index != 2'd0) begin
                            sar_result <= result_new;
                            bit_index <= bit_index - 2'd1;
                            trial <= result_new | (4'd1 << (bit_index - 2'd1));
                            band <= result_new | (4'd1 << (bit_index - 2'd1));
                        end else if (kept) begin
                            lo_band <= trial;
                            count_lo <= count_final;
                            if (trial == 4'd15) begin
                                has_hi <= 1'b0;
                                state <= DECIDE;
                            end else begin
                                has_hi <= 1'b1;
                                neighbour <= 1'b1;
                                measure_hi <= 1'b1;
                                band <= trial + 4'd1;
                            end
                        end else begin
                            lo_band <= trial - 4'd1;
                            count_hi <= count_final;
                            has_hi <= 1'b1;
                            neighbour <= 1'b1;
                            measure_hi <= 1'b0;
                            band <= trial - 4'd1;
                        end
                    end
                end

                // Hold BAND_FAST after the band is chosen until the bank has moved to it, which takes up to
                // 196 ns at ss, so that no slow glide is left when the loop closes.
                DECIDE: begin
                    timer <= timer + 16'd1;
                    if (timer == 16'd0) begin
                        if ((pick_hi ? dist_hi : dist_lo) > 9'(END_TOLERANCE)) begin
                            cal_fail <= 1'b1;
                            state <= FAIL;
                        end else begin
                            band <= pick_hi ? lo_band + 4'd1 : lo_band;
                        end
                    end else if (timer == 16'(FAST_HOLD_CYCLES)) begin
                        cal_done <= 1'b1;
                        timer <= '0;
                        good_run <= '0;
                        state <= ACQUIRE;
                    end
                end

                // closed loop, waiting for lock
                ACQUIRE: begin
                    timer <= timer + 16'd1;
                    good_run <= good ? good_run + 7'd1 : '0;
                    if (good && good_run == 7'(LOCK_CYCLES - 1)) begin
                        locked <= 1'b1;
                        timer <= '0;
                        window_count <= '0;
                        fb_timer <= '0;
                        low_history <= '0;
                        low_count <= '0;
                        hi_run <= '0;
                        lo_run <= '0;
                        out_run <= '0;
                        state <= LOCKED;
                    end else if (timer == 16'(ACQUIRE_CYCLES - 1)) begin
                        lol <= 1'b1;
                        timer <= '0;
                        state <= START;
                    end
                end

                LOCKED: begin
                    low_history <= {low_history[14:0], caught_s};
                    low_count <= low_count_next;
                    fb_timer <= fb_timer + 9'd1;
                    window_count <= fb_timer == 9'd511 ? 8'd0 : count_final;
                    out_run <= in_window ? 3'd0 : out_run + 3'd1;

                    // drift tracking, timer holding off the next step
                    if (timer != 16'd0) begin
                        timer <= timer - 16'd1;
                        hi_run <= '0;
                        lo_run <= '0;
                    end else if (track_enable && !band_manual) begin
                        hi_run <= vt_hi_s && !vt_lo_s ? hi_run + 5'd1 : '0;
                        lo_run <= vt_lo_s && !vt_hi_s ? lo_run + 5'd1 : '0;
                        if (hi_run == 5'(VT_CYCLES - 1) && vt_hi_s && !vt_lo_s && band != 4'd15) begin
                            band <= band + 4'd1;
                            timer <= 16'(HOLDOFF_CYCLES);
                        end else if (lo_run == 5'(VT_CYCLES - 1) && vt_lo_s && !vt_hi_s && band != 4'd0) begin
                            band <= band - 4'd1;
                            timer <= 16'(HOLDOFF_CYCLES);
                        end
                    end

                    // loss of lock, or the phase out of the window: the second keeps the band and waits
                    // for 64 good cycles again, with ACQUIRE's time limit
                    if (low_count_next >= 5'(LOL_LIMIT) || (fb_timer == 9'd511 && fb_wrong)) begin
                        locked <= 1'b0;
                        lol <= 1'b1;
                        timer <= '0;
                        state <= START;
                    end else if (!in_window && out_run == 3'(WINDOW_CYCLES - 1)) begin
                        locked <= 1'b0;
                        timer <= '0;
                        good_run <= '0;
                        state <= ACQUIRE;
                    end
                end

                REF_WAIT: begin
                    if (!ref_lost_s) begin
                        timer <= '0;
                        state <= START;
                    end
                end

                default: ;  // FAIL holds the loop open until enable or DIV_N changes
            endcase
        end
    end

    assign band_in_use = band_manual ? band_override : band;

    // registered outputs
    always_ff @(posedge REF or negedge rst_n) begin
        if (!rst_n) begin
            BIAS_EN <= 1'b0;
            PRESET <= 1'b1;
            CP_EN <= 1'b0;
            RSTB <= 1'b0;
            DIV_RSTB <= 1'b0;
            BAND_FAST <= 1'b0;
            BAND_T <= '0;
            CP_CODE <= RESET_CP_CODE;
            reg_rdata <= '0;
        end else begin
            BIAS_EN <= state != IDLE;
            PRESET <= state != ACQUIRE && state != LOCKED;
            CP_EN <= state == ACQUIRE || state == LOCKED;
            RSTB <= state == ACQUIRE || state == LOCKED;
            // The divider runs from the search on, and in REF_WAIT too, where the watchdog needs FB_MON to
            // see REF return.
            DIV_RSTB <= state != IDLE && state != START;
            BAND_FAST <= state == START || state == SETTLE || state == COUNT || state == DECIDE;
            for (int i = 0; i < 15; i++)
                BAND_T[i] <= band_in_use > 4'(i);
            CP_CODE <= cp_manual ? cp_manual_code : div_n;
            case (reg_addr)
                ADDR_CTRL: reg_rdata <= {4'd0, track_enable, cp_manual, band_manual, enable};
                ADDR_DIV_N: reg_rdata <= {3'd0, div_n};
                ADDR_CP_CODE: reg_rdata <= {3'd0, CP_CODE};
                ADDR_BAND: reg_rdata <= {4'd0, band_in_use};
                ADDR_STATUS: reg_rdata <= {2'd0, bad_n, cal_fail, cal_done, ref_lost, lol, locked};
                ADDR_COUNT: reg_rdata <= last_count;
                default: reg_rdata <= '0;
            endcase
        end
    end

    assign DIV_N = div_n;
endmodule
