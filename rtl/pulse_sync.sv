// Single-cycle pulse carried across clock domains as a toggle.
module pulse_sync (
    input  logic src_clk,
    input  logic src_rst_n,
    input  logic src_pulse,
    input  logic dst_clk,
    input  logic dst_rst_n,
    output logic dst_pulse
);

    logic toggle;
    logic toggle_sync;
    logic toggle_seen;

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n)     toggle <= 1'b0;
        else if (src_pulse) toggle <= ~toggle;
    end

    sync_level u_sync (
        .clk   (dst_clk),
        .rst_n (dst_rst_n),
        .d     (toggle),
        .q     (toggle_sync)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) toggle_seen <= 1'b0;
        else            toggle_seen <= toggle_sync;
    end

    assign dst_pulse = toggle_sync ^ toggle_seen;

endmodule
