// Transmit words for each training slot and for traffic.
module tx_pattern #(
    parameter int WIRES = 8
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                end_a,
    input  logic [2:0]          content,
    input  logic                prbs_restart,
    input  logic [WIRES*16-1:0] tx_data,
    output logic [WIRES*16-1:0] words,
    output logic                quiet
);

    localparam logic [2:0] CONTENT_QUIET = 3'd0;
    localparam logic [2:0] CONTENT_HIGH  = 3'd1;
    localparam logic [2:0] CONTENT_LOW   = 3'd2;
    localparam logic [2:0] CONTENT_TRAIN = 3'd3;
    localparam logic [2:0] CONTENT_PRBS  = 3'd4;
    localparam logic [2:0] CONTENT_DATA  = 3'd5;

    localparam logic [15:0] TRAINING_WORD = 16'hED14;   // rotations differ in 8 bits or more

    logic [WIRES*7-1:0]  prbs_state;
    logic [WIRES*7-1:0]  prbs_state_next;
    logic [WIRES*16-1:0] prbs_words;

    // Every wire and end starts at its own place in the sequence, so
    // neighbours and the far end carry different phases of it.
    function automatic logic [6:0] seed(input int lane, input logic is_end_a);
        int index;
        index = 2 * lane + (is_end_a ? 0 : 1);
        seed = 7'((index * 7) % 127 + 1);
    endfunction

    // PRBS7 PER WIRE
    for (genvar w = 0; w < WIRES; w++) begin : g_prbs
        prbs7_word u_prbs (
            .state      (prbs_state[7*w +: 7]),
            .word       (prbs_words[16*w +: 16]),
            .state_next (prbs_state_next[7*w +: 7])
        );
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int w = 0; w < WIRES; w++)
                prbs_state[7*w +: 7] <= 7'h7F;
        end else if (prbs_restart) begin
            for (int w = 0; w < WIRES; w++)
                prbs_state[7*w +: 7] <= seed(w, end_a);
        end else if (content == CONTENT_PRBS) begin
            prbs_state <= prbs_state_next;
        end
    end

    // WORD SELECT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            words <= '0;
            quiet <= 1'b1;
        end else begin
            quiet <= content == CONTENT_QUIET;
            case (content)
                CONTENT_HIGH:  words <= '1;
                CONTENT_TRAIN: words <= {WIRES{TRAINING_WORD}};
                CONTENT_PRBS:  words <= prbs_words;
                CONTENT_DATA:  words <= tx_data;
                default:       words <= '0;
            endcase
        end
    end

endmodule
