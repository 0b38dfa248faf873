// Delay code search on the edge slicer's votes, then tracking during traffic and idle.
module delay_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       track,
    input  logic [3:0] votes,        // four edge samples a word, oldest in bit 0
    output logic [5:0] dly_code,
    output logic       locked,
    output logic       finish,
    output logic       pass,
    output logic       reason        // 0 no edge seen, 1 check failed
);

    localparam logic [3:0] STEP_LAST  = 4'd15;
    localparam logic [5:0] HALF_VOTES = 6'd28;    // 14 words counted a step
    localparam logic [3:0] STEP_UPPER = 4'd6;     // SAR result plus one
    localparam logic signed [7:0] TRACK_LIMIT = 8'sd64;

    // The edge clock samples the clock pad main + copy (about 2 D_clk) after a falling
    // crossing, so edge_q is low wherever D_clk lies between a data crossing (n UI) and
    // the next far-eye centre (UI/2 + n UI). Low means early at every code and corner.
    localparam logic EARLY_LEVEL = 1'b0;

    logic       busy;
    logic [3:0] step;            // 0 to 5 SAR bits, 6 result plus one, 7 check
    logic [3:0] cycle;
    logic [5:0] ones;
    logic [5:0] ones_total;      // including the word of the step's last cycle
    logic [5:0] early;
    logic [5:0] result;
    logic       seen_high;
    logic       seen_low;
    logic       check_low;       // the check step measures below the result
    logic [2:0] ones_word;
    logic [2:0] late_word;
    logic signed [7:0] net;

    assign ones_word  = 3'(votes[0]) + 3'(votes[1]) + 3'(votes[2]) + 3'(votes[3]);
    assign late_word  = EARLY_LEVEL ? 3'd4 - ones_word : ones_word;
    assign ones_total = ones + 6'(ones_word);
    assign early      = EARLY_LEVEL ? ones_total : 6'd56 - ones_total;

    // SEARCH
    // Votes are counted in cycles 2 to 15 of a step, which leaves the line's
    // slew-limited bank switches two words to settle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            step      <= 4'd0;
            cycle     <= 4'd0;
            ones      <= 6'd0;
            result    <= 6'd0;
            seen_high <= 1'b0;
            seen_low  <= 1'b0;
            check_low <= 1'b0;
            locked    <= 1'b0;
            finish    <= 1'b0;
            pass      <= 1'b0;
            reason    <= 1'b0;
            dly_code  <= 6'd0;
            net       <= 8'sd0;
        end else begin
            finish <= 1'b0;
            if (start) begin
                busy      <= 1'b1;
                locked    <= 1'b0;
                pass      <= 1'b0;
                step      <= 4'd0;
                cycle     <= 4'd0;
                ones      <= 6'd0;
                result    <= 6'd0;
                seen_high <= 1'b0;
                seen_low  <= 1'b0;
                dly_code  <= 6'd32;
                net       <= 8'sd0;
            end else if (busy && abort) begin
                busy <= 1'b0;
            end else if (busy) begin
                cycle <= cycle + 4'd1;
                if (cycle >= 4'd2) begin
                    ones      <= ones + 6'(ones_word);
                    seen_high <= seen_high || ones_word != 3'd0;
                    seen_low  <= seen_low || ones_word != 3'd4;
                end

                if (cycle == STEP_LAST) begin
                    ones <= 6'd0;
                    step <= step + 4'd1;
                    case (step)
                        4'd0, 4'd1, 4'd2, 4'd3, 4'd4: begin
                            result   <= (early > HALF_VOTES) ? dly_code : result;
                            dly_code <= ((early > HALF_VOTES) ? dly_code : result) | (6'd16 >> step);
                        end
                        4'd5: begin
                            result   <= (early > HALF_VOTES) ? dly_code : result;
                            if (early > HALF_VOTES)
                                dly_code <= (dly_code == 6'd63) ? dly_code : dly_code + 6'd1;
                            else
                                dly_code <= result + 6'd1;
                        end
                        STEP_UPPER: begin
                            // A code above the result that is not clearly late sits at
                            // the crossing, so it becomes the result and the check moves
                            // one code up. A single code near 50 % then can't fail the search.
                            check_low <= early < HALF_VOTES;
                            if (early < HALF_VOTES) begin
                                dly_code <= (result == 6'd0) ? result : result - 6'd1;
                            end else begin
                                result   <= dly_code;
                                dly_code <= (dly_code == 6'd63) ? dly_code : dly_code + 6'd1;
                            end
                        end
                        default: begin
                            dly_code <= result;
                            busy     <= 1'b0;
                            finish   <= 1'b1;
                            if (!((seen_high || ones_word != 3'd0) && (seen_low || ones_word != 3'd4))) begin
                                pass   <= 1'b0;
                                reason <= 1'b0;
                            end else if ((check_low ? early <= HALF_VOTES : early >= HALF_VOTES)
                                         || result == 6'd0 || result == 6'd63) begin
                                pass   <= 1'b0;
                                reason <= 1'b1;
                            end else begin
                                pass   <= 1'b1;
                                locked <= 1'b1;
                            end
                        end
                    endcase
                end
            end else if (track && locked) begin
                // TRACKING
                // Late votes shorten the delay, early votes lengthen it.
                if (net + 8'sd2 * $signed({5'd0, late_word}) - 8'sd4 >= TRACK_LIMIT) begin
                    net      <= 8'sd0;
                    dly_code <= (dly_code == 6'd0) ? dly_code : dly_code - 6'd1;
                end else if (net + 8'sd2 * $signed({5'd0, late_word}) - 8'sd4 <= -TRACK_LIMIT) begin
                    net      <= 8'sd0;
                    dly_code <= (dly_code == 6'd63) ? dly_code : dly_code + 6'd1;
                end else begin
                    net <= net + 8'sd2 * $signed({5'd0, late_word}) - 8'sd4;
                end
            end
        end
    end

endmodule
