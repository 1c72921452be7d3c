// Known answer for the reset test: out_bits[3] has no reset, out_bits[5] floats and out_bits[7] copies an
// input that is unknown during reset, so three output bits are unknown after reset.

module reset_unknown (
    input  logic [19:0] in_bits,
    output logic [38:0] out_bits
);
    logic unreset;
    logic data_seen;

    always_ff @(posedge in_bits[0])
        unreset <= unreset;

    always_ff @(posedge in_bits[0] or negedge in_bits[1])
        if (!in_bits[1])
            data_seen <= 1'b0;
        else
            data_seen <= in_bits[6];

    assign out_bits = {31'd0, in_bits[1] ? data_seen : in_bits[6], 1'b0, 1'bz, 1'b0, unreset, 3'b000};
endmodule
