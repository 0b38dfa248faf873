// Transmit gearbox from 16-bit words on the word clock to ser4 nibbles on the quarter clock.
module tx_gearbox #(
    parameter int WIRES = 8
) (
    input  logic                wclk,
    input  logic                wclk_rst_n,
    input  logic                qclk,
    input  logic                qclk_rst_n,
    input  logic [WIRES*16-1:0] words,
    input  logic                quiet,
    output logic [WIRES*4-1:0]  ser_d,
    output logic                drv_quiet
);

    logic                word_toggle;
    logic                toggle_seen;
    logic                toggle_seen_last;
    logic [1:0]          phase;
    logic [WIRES*16-1:0] shadow;

    // WORD BOUNDARY
    always_ff @(posedge wclk or negedge wclk_rst_n) begin
        if (!wclk_rst_n) word_toggle <= 1'b0;
        else             word_toggle <= ~word_toggle;
    end

    // The quarter and word clocks come from the same divider, so this is a
    // timed synchronous path, not a crossing. The phase restarts on every word
    // and the word is taken two quarter cycles after the word clock edge.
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

    // NIBBLES, BIT 0 FIRST
    always_ff @(posedge qclk or negedge qclk_rst_n) begin
        if (!qclk_rst_n) begin
            shadow    <= '0;
            ser_d     <= '0;
            drv_quiet <= 1'b1;
        end else begin
            if (phase == 2'd1) begin
                shadow    <= words;
                drv_quiet <= quiet;
            end
            for (int w = 0; w < WIRES; w++) begin
                case (phase)
                    2'd1:    ser_d[4*w +: 4] <= words[16*w +: 4];
                    2'd2:    ser_d[4*w +: 4] <= shadow[16*w + 4 +: 4];
                    2'd3:    ser_d[4*w +: 4] <= shadow[16*w + 8 +: 4];
                    default: ser_d[4*w +: 4] <= shadow[16*w + 12 +: 4];
                endcase
            end
        end
    end

endmodule
