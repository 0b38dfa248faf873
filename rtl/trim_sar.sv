// Slicer trims found by counting decisions with the own driver static and the far end quiet.
module trim_sar #(
    parameter int WIRES = 8
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic                abort,
    input  logic [WIRES*16-1:0] words,
    output logic [WIRES*24-1:0] trim_n,
    output logic [WIRES*24-1:0] trim_p,
    output logic                finish,
    output logic                pass,
    output logic                reason       // pair that failed: 0 trim_n, 1 trim_p
);

    localparam int         SLICERS    = WIRES * 4;
    localparam logic [5:0] CODE_START = 6'd32;
    localparam logic [4:0] SAR_LAST   = 5'd17;   // 2 cycles of latency, 16 words counted
    localparam logic [4:0] CHECK_LAST = 5'd9;    // 2 cycles of latency, 8 words counted
    localparam logic [4:0] GAP_LAST   = 5'd11;   // own driver turns from high to low

    logic       busy;
    logic       pair;
    logic       gap;
    logic [2:0] step;            // 0 to 5 SAR bits, 6 code minus 4, 7 code plus 4
    logic [4:0] cycle;
    logic [4:0] cycle_last;
    logic       counting;
    logic       step_end;

    logic [5:0] result   [SLICERS];
    logic [5:0] applied  [SLICERS];
    logic [6:0] count    [SLICERS];
    logic       low_ok   [SLICERS];
    logic [5:0] code_n   [SLICERS];
    logic [5:0] code_p   [SLICERS];
    logic [2:0] decisions[SLICERS];
    logic [11:0] stepped [SLICERS];   // decided prefix and next code
    logic [SLICERS-1:0] slicer_ok;

    assign cycle_last = gap ? GAP_LAST : (step < 3'd6 ? SAR_LAST : CHECK_LAST);
    assign counting   = !gap && cycle != 5'd0 && cycle != cycle_last;
    assign step_end   = cycle == cycle_last;

    // NEXT CODE AFTER A STEP
    // A bit is kept when most decisions were high, because a slicer that
    // reads high with a static input wants a higher threshold.
    function automatic logic [11:0] after_step(input logic [2:0] index, input logic [5:0] prefix,
                                               input logic [5:0] trial, input logic [6:0] highs);
        logic [5:0] decided;
        logic [5:0] next;
        decided = prefix;
        next    = trial;
        if (index < 3'd6) begin
            decided = (highs > 7'd32) ? trial : prefix;
            if (index < 3'd5) next = decided | (6'd16 >> index);
            else              next = (decided < 6'd4) ? 6'd0 : decided - 6'd4;
        end else if (index == 3'd6) begin
            next = (decided > 6'd59) ? 6'd63 : decided + 6'd4;
        end else begin
            next = decided;
        end
        after_step = {decided, next};
    endfunction

    // DECISIONS PER WORD
    // Slicer k of a wire gives bits k, k+4, k+8 and k+12 of the word.
    for (genvar i = 0; i < SLICERS; i++) begin : g_slicer
        localparam int W = i / 4;
        localparam int K = i % 4;
        assign decisions[i] = 3'(words[16*W + K]) + 3'(words[16*W + 4 + K])
                            + 3'(words[16*W + 8 + K]) + 3'(words[16*W + 12 + K]);
        assign slicer_ok[i] = low_ok[i] && count[i] < 7'd16
                            && result[i] != 6'd0 && result[i] != 6'd63;
        assign applied[i]   = pair ? code_p[i] : code_n[i];
        assign stepped[i]   = after_step(step, result[i], applied[i], count[i]);
        assign trim_n[6*i +: 6] = code_n[i];
        assign trim_p[6*i +: 6] = code_p[i];
    end

    // STEPS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy   <= 1'b0;
            pair   <= 1'b0;
            gap    <= 1'b0;
            step   <= 3'd0;
            cycle  <= 5'd0;
            finish <= 1'b0;
            pass   <= 1'b0;
            reason <= 1'b0;
            for (int i = 0; i < SLICERS; i++) begin
                result[i] <= 6'd0;
                count[i]  <= 7'd0;
                low_ok[i] <= 1'b0;
                code_n[i] <= CODE_START;
                code_p[i] <= CODE_START;
            end
        end else begin
            finish <= 1'b0;
            if (abort) begin
                busy <= 1'b0;
            end else if (start) begin
                busy  <= 1'b1;
                pair  <= 1'b0;
                gap   <= 1'b0;
                step  <= 3'd0;
                cycle <= 5'd0;
                pass  <= 1'b0;
                for (int i = 0; i < SLICERS; i++) begin
                    result[i] <= 6'd0;
                    count[i]  <= 7'd0;
                    code_n[i] <= CODE_START;
                end
            end else if (busy) begin
                cycle <= step_end ? 5'd0 : cycle + 5'd1;

                if (counting) begin
                    for (int i = 0; i < SLICERS; i++)
                        count[i] <= count[i] + 7'(decisions[i]);
                end

                if (step_end && gap) begin
                    gap  <= 1'b0;
                    pair <= 1'b1;
                    step <= 3'd0;
                    for (int i = 0; i < SLICERS; i++) begin
                        result[i] <= 6'd0;
                        code_p[i] <= CODE_START;
                    end
                end else if (step_end) begin
                    for (int i = 0; i < SLICERS; i++) begin
                        count[i] <= 7'd0;
                        if (step < 3'd6)
                            result[i] <= stepped[i][11:6];
                        if (step == 3'd6)
                            low_ok[i] <= count[i] > 7'd16;
                        if (pair) code_p[i] <= stepped[i][5:0];
                        else      code_n[i] <= stepped[i][5:0];
                    end

                    if (step == 3'd7) begin
                        if (!(&slicer_ok)) begin
                            busy   <= 1'b0;
                            finish <= 1'b1;
                            pass   <= 1'b0;
                            reason <= pair;
                        end else if (pair) begin
                            busy   <= 1'b0;
                            finish <= 1'b1;
                            pass   <= 1'b1;
                        end else begin
                            gap <= 1'b1;
                        end
                    end else begin
                        step <= step + 3'd1;
                    end
                end
            end
        end
    end

endmodule
