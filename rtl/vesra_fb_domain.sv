// FB_MON domain: an edge counter for the reference domain and the reference watchdog.
// The counter is handed over in Gray code, so a sample taken mid-change is off by one count at most.
// The watchdog watches a heartbeat that the reference domain toggles every 128 REF cycles. When it
// stays still for WATCHDOG_CYCLES of FB_MON, ref_lost is raised, and it is cleared after two more
// heartbeat changes, so the reference domain has at least 128 cycles to see it once REF returns.

module vesra_fb_domain #(
    parameter int WATCHDOG_CYCLES = 128
) (
    input  logic       fb_mon,
    input  logic       rst_n,
    input  logic       heartbeat,
    output logic [3:0] count_gray,
    output logic       ref_lost
);
    logic       rst_fb_n;
    logic [3:0] count;
    logic [3:0] count_next;
    logic       heartbeat_sync;
    logic       heartbeat_last;
    logic [7:0] idle;
    logic       change_seen;

    vesra_reset_sync reset_sync (.clk(fb_mon), .rst_n(rst_n), .rst_sync_n(rst_fb_n));
    vesra_sync heartbeat_in (.clk(fb_mon), .rst_n(rst_fb_n), .d(heartbeat), .q(heartbeat_sync));

    // edge counter
    assign count_next = count + 4'd1;

    always_ff @(posedge fb_mon or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            count <= '0;
            count_gray <= '0;
        end else begin
            count <= count_next;
            count_gray <= count_next ^ (count_next >> 1);
        end
    end

    // watchdog
    always_ff @(posedge fb_mon or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            heartbeat_last <= 1'b0;
            idle <= '0;
            change_seen <= 1'b0;
            ref_lost <= 1'b0;
        end else begin
            heartbeat_last <= heartbeat_sync;
            if (heartbeat_sync != heartbeat_last) begin
                idle <= '0;
                if (ref_lost) begin
                    change_seen <= 1'b1;
                    if (change_seen)
                        ref_lost <= 1'b0;
                end
            end else if (idle == 8'(WATCHDOG_CYCLES - 1)) begin
                ref_lost <= 1'b1;
                change_seen <= 1'b0;
            end else begin
                idle <= idle + 8'd1;
            end
        end
    end
endmodule
