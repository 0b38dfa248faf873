// Word alignment of every wire on the training word, and the aligned receive data.
module word_align #(
    parameter int WIRES = 8
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic                abort,
    input  logic [WIRES*16-1:0] words,
    output logic [WIRES*16-1:0] aligned,
    output logic [WIRES*4-1:0]  rotation,
    output logic [WIRES-1:0]    locked,
    output logic                finish
);

    localparam logic [15:0] TRAINING_WORD = 16'hED14;
    localparam logic [4:0]  LOCK_WORDS    = 5'd16;

    logic                busy;
    logic [WIRES*16-1:0] previous;
    logic [15:0]         match      [WIRES];
    logic [3:0]          match_at   [WIRES];
    logic [3:0]          candidate  [WIRES];
    logic [4:0]          run_length [WIRES];

    // The window holds the previous word in its low half, so bit j is the
    // j-th bit received.
    function automatic logic [15:0] window(input logic [31:0] bits, input logic [3:0] offset);
        window = 16'(bits >> offset);
    endfunction

    function automatic logic [3:0] first_set(input logic [15:0] flags);
        logic [3:0] index;
        index = 4'd0;
        for (int r = 15; r >= 0; r--)
            if (flags[r]) index = 4'(r);
        first_set = index;
    endfunction

    // ROTATION SEARCH
    for (genvar w = 0; w < WIRES; w++) begin : g_wire
        for (genvar r = 0; r < 16; r++) begin : g_rotation
            assign match[w][r] = window({words[16*w +: 16], previous[16*w +: 16]}, 4'(r)) == TRAINING_WORD;
        end
        assign match_at[w] = first_set(match[w]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            previous <= '0;
            aligned  <= '0;
            rotation <= '0;
            locked   <= '0;
            finish   <= 1'b0;
            for (int w = 0; w < WIRES; w++) begin
                candidate[w]  <= 4'd0;
                run_length[w] <= 5'd0;
            end
        end else begin
            previous <= words;
            finish   <= 1'b0;
            // A wire passes data only once it has locked, so rx_data stays
            // defined whatever the slicers gave before training.
            for (int w = 0; w < WIRES; w++)
                aligned[16*w +: 16] <= locked[w] ? window({words[16*w +: 16], previous[16*w +: 16]},
                                                          rotation[4*w +: 4])
                                                 : 16'd0;

            if (abort) begin
                busy <= 1'b0;
            end else if (start) begin
                busy   <= 1'b1;
                locked <= '0;
                for (int w = 0; w < WIRES; w++)
                    run_length[w] <= 5'd0;
            end else if (busy) begin
                // A wire locks after 16 words in a row have matched at one rotation.
                for (int w = 0; w < WIRES; w++) begin
                    if (!locked[w]) begin
                        if (match[w] == 16'd0) begin
                            run_length[w] <= 5'd0;
                        end else if (match_at[w] == candidate[w] && run_length[w] != 5'd0) begin
                            run_length[w] <= run_length[w] + 5'd1;
                            if (run_length[w] == LOCK_WORDS - 5'd1) begin
                                locked[w]             <= 1'b1;
                                rotation[4*w +: 4]    <= candidate[w];
                            end
                        end else begin
                            candidate[w]  <= match_at[w];
                            run_length[w] <= 5'd1;
                        end
                    end
                end
                if (&locked) begin
                    busy   <= 1'b0;
                    finish <= 1'b1;
                end
            end
        end
    end

endmodule
