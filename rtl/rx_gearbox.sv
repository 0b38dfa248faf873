// Receive gearbox from des4 nibbles and edge votes on the quarter clock to words on the word clock.
module rx_gearbox #(
    parameter int WIRES = 8
) (
    input  logic                wclk,
    input  logic                wclk_rst_n,
    input  logic                qclk,
    input  logic                qclk_rst_n,
    input  logic [WIRES*4-1:0]  des_q,
    input  logic                edge_q,
    output logic [WIRES*16-1:0] words,
    output logic [3:0]          votes
);

    logic                word_toggle;
    logic                toggle_seen;
    logic                toggle_seen_last;
    logic [1:0]          phase;
    logic [WIRES*16-1:0] gather;
    logic [1:0]          edge_sync;
    logic [3:0]          vote_gather;

    // WORD BOUNDARY
    always_ff @(posedge wclk or negedge wclk_rst_n) begin
        if (!wclk_rst_n) word_toggle <= 1'b0;
        else             word_toggle <= ~word_toggle;
    end

    always_ff @(posedge qclk or negedge qclk_rst_n) begin
        if (!qclk_rst_n) begin
            toggle_seen      <= 1'b0;
            toggle_seen_last <= 1'b0;
            phase            <= 2'd0;
        end else begin
            toggle_seen      <= word_toggle;
            toggle_seen_last <= toggle_seen;
            phase            <= (toggle_seen ^ toggle_seen_last) ? 2'd2 : phase + 2'd1;
        end
    end

    // EDGE SLICER RETIMING
    // clk_copy moves with dly_code against the quarter clock, so edge_q
    // goes through two flops before it is used.
    always_ff @(posedge qclk or negedge qclk_rst_n) begin
        if (!qclk_rst_n) edge_sync <= 2'b00;
        else             edge_sync <= {edge_sync[0], edge_q};
    end

    // NIBBLES TO WORDS
    // The word is loaded mid-way between word clock edges and read directly
    // in the word clock domain, which gives two quarter cycles of setup and hold.
    always_ff @(posedge qclk or negedge qclk_rst_n) begin
        if (!qclk_rst_n) begin
            gather      <= '0;
            vote_gather <= 4'd0;
            words       <= '0;
            votes       <= 4'd0;
        end else begin
            for (int w = 0; w < WIRES; w++)
                gather[16*w +: 16] <= {des_q[4*w +: 4], gather[16*w + 4 +: 12]};
            vote_gather <= {edge_sync[1], vote_gather[3:1]};
            if (phase == 2'd1) begin
                for (int w = 0; w < WIRES; w++)
                    words[16*w +: 16] <= {des_q[4*w +: 4], gather[16*w + 4 +: 12]};
                votes <= {edge_sync[1], vote_gather[3:1]};
            end
        end
    end

endmodule
