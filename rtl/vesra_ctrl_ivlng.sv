// vesra_ctrl_cosim for ngspice's Icarus shim, with out_bits split into ports of at most 32 bits

// The shim holds each port in one 32-bit word, and a 38-bit output port hung the transient. The high
// part comes first, so the XSPICE output list still reads out_bits[38] down to out_bits[0].
module vesra_ctrl_ivlng #(
    parameter logic [3:0] RESET_CTRL = 4'b0000,
    parameter logic [4:0] RESET_DIV_N = 5'd16,
    parameter logic [3:0] RESET_BAND = 4'd8,
    parameter int PRESET_CYCLES = 256,
    parameter int SETTLE_CYCLES = 128,
    parameter int COUNT_CYCLES = 256
) (
    input  logic [19:0] in_bits,
    output logic [6:0]  out_high,
    output logic [31:0] out_low
);
    logic [38:0] out_bits;

    vesra_ctrl_cosim #(
        .RESET_CTRL(RESET_CTRL),
        .RESET_DIV_N(RESET_DIV_N),
        .RESET_BAND(RESET_BAND),
        .PRESET_CYCLES(PRESET_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .COUNT_CYCLES(COUNT_CYCLES)
    ) ctrl (
        .in_bits(in_bits),
        .out_bits(out_bits)
    );

    assign {out_high, out_low} = out_bits;
endmodule
