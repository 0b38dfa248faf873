// Wide snapshot carried across clock domains by a toggle handshake.
module cdc_mailbox #(
    parameter int               WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

    logic             request;
    logic             request_sync;
    logic             acknowledge;
    logic             acknowledge_sync;
    logic [WIDTH-1:0] hold;

    // SOURCE SIDE
    // The hold register is reloaded only once the previous snapshot has been
    // acknowledged, so it is stable whenever the destination samples it.
    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            request <= 1'b0;
            hold    <= RESET;
        end else if (request == acknowledge_sync) begin
            request <= ~request;
            hold    <= src_data;
        end
    end

    sync_level u_acknowledge_sync (
        .clk   (src_clk),
        .rst_n (src_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_sync)
    );

    // DESTINATION SIDE
    sync_level u_request_sync (
        .clk   (dst_clk),
        .rst_n (dst_rst_n),
        .d     (request),
        .q     (request_sync)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            acknowledge <= 1'b0;
            dst_data    <= RESET;
        end else if (request_sync != acknowledge) begin
            acknowledge <= request_sync;
            dst_data    <= hold;
        end
    end

endmodule
