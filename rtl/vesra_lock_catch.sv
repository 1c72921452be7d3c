// Sticky catcher for LOCK-low. LOCK low sets the flop at once, however short the dip, and every REF
// edge clears it unless LOCK is still low. The reference domain samples it through a synchroniser,
// so a dip anywhere in a cycle is seen at the following edges. Reset holds it set, which reads as
// "no lock" until the first clean cycle.

module vesra_lock_catch (
    input  logic clk,
    input  logic rst_n,
    input  logic lock,
    output logic caught
);
    logic set_n;

    assign set_n = lock & rst_n;

    always_ff @(posedge clk or negedge set_n) begin
        if (!set_n)
            caught <= 1'b1;
        else
            caught <= 1'b0;
    end
endmodule
