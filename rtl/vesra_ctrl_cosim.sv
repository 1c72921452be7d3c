// vesra_ctrl with one input and one output vector, for ngspice's d_cosim

module vesra_ctrl_cosim #(
    parameter logic [3:0] RESET_CTRL = 4'b0000,
    parameter logic [4:0] RESET_DIV_N = 5'd16,
    parameter logic [3:0] RESET_BAND = 4'd8,
    parameter int PRESET_CYCLES = 256,
    parameter int SETTLE_CYCLES = 128,
    parameter int COUNT_CYCLES = 256
) (
    input  logic [19:0] in_bits,
    output logic [38:0] out_bits
);
    vesra_ctrl #(
        .RESET_CTRL(RESET_CTRL),
        .RESET_DIV_N(RESET_DIV_N),
        .RESET_CP_CODE(RESET_DIV_N),
        .RESET_BAND(RESET_BAND),
        .PRESET_CYCLES(PRESET_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .COUNT_CYCLES(COUNT_CYCLES)
    ) ctrl (
        .REF(in_bits[0]),
        .RST_N(in_bits[1]),
        .FB_MON(in_bits[2]),
        .LOCK(in_bits[3]),
        .VT_HI(in_bits[4]),
        .VT_LO(in_bits[5]),
        .reg_we(in_bits[6]),
        .reg_addr(in_bits[9:7]),
        .reg_wdata(in_bits[17:10]),
        .WIN_HI(in_bits[18]),
        .WIN_LO(in_bits[19]),
        .BIAS_EN(out_bits[0]),
        .PRESET(out_bits[1]),
        .CP_EN(out_bits[2]),
        .RSTB(out_bits[3]),
        .DIV_N(out_bits[8:4]),
        .CP_CODE(out_bits[13:9]),
        .BAND_T(out_bits[28:14]),
        .BAND_FAST(out_bits[29]),
        .reg_rdata(out_bits[37:30]),
        .DIV_RSTB(out_bits[38])
    );
endmodule
