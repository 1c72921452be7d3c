// Ramp testbench top: the controller with REF from a clock here and its analog inputs played out from
// one word a cycle

`timescale 1ns / 1ps

module ramp_top (
    input  logic        RST_N,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic        REF,
    output logic [38:0] out_bits
);
    // The bench writes cycle_in just after each REF rise and reads out_word, so that it wakes once a
    // cycle. Both are integers because cocotb reads and writes those far faster than vectors.
    // cycle_in: [0] LOCK, [1] a LOCK dip inside the cycle, [2] VT_HI, [3] VT_LO, [15:4] FB_MON rise in
    // ps after the REF rise (0 for none), [29:16] FB_MON high time in units of 4 ps, [30] WIN_HI,
    // [31] WIN_LO.
    // out_word: out_bits[29:0] with DIV_RSTB in place of RSTB (bit 3), then STATUS locked and lol, taken
    // inside the controller so that they read right while the register port is busy with a write. RSTB
    // is left out because it equals CP_EN.
    integer cycle_in = 0;
    integer out_word;
    logic lock = 1'b0, vt_hi = 1'b0, vt_lo = 1'b0, win_hi = 1'b0, win_lo = 1'b0, fb_mon = 1'b0;
    logic [15:0] fb_high = 16'd0;

    initial REF = 1'b0;
    always #2 REF = ~REF;

    vesra_ctrl_cosim ctrl (
        .in_bits({win_lo, win_hi, reg_wdata, reg_addr, reg_we, vt_lo, vt_hi, lock, fb_mon, RST_N, REF}),
        .out_bits(out_bits)
    );

    always @* out_word = {ctrl.ctrl.lol, ctrl.ctrl.locked, out_bits[29:4], out_bits[38], out_bits[2:0]};

    // The word is read 2 ps after the rise, a picosecond after the bench wrote it
    always @(posedge REF) begin
        #0.002;
        if (cycle_in[1]) begin
            #0.998 lock = 1'b0;
            #0.300 lock = cycle_in[0];
        end
    end

    always @(posedge REF) begin
        #3.900;
        lock = cycle_in[0];
        vt_hi = cycle_in[2];
        vt_lo = cycle_in[3];
        win_hi = cycle_in[30];
        win_lo = cycle_in[31];
    end

    always @(posedge REF) begin
        #0.002;
        if (cycle_in[15:4] > 12'd2) begin
            fb_high = {cycle_in[29:16], 2'b00};
            #((cycle_in[15:4] - 2) * 0.001) fb_mon = 1'b1;
        end
    end

    always @(posedge fb_mon) begin
        #(fb_high * 0.001) fb_mon = 1'b0;
    end
endmodule
