// Successive approximation of the three ZQ codes against zq_cmp.
module zq_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       enable,
    input  logic       zq_strong,
    output logic [4:0] zqp,
    output logic [4:0] zqn,
    output logic [4:0] zqt,
    output logic [1:0] leg,
    output logic       fail,
    output logic       done
);

    localparam logic [4:0] CODE_START = 5'd16;
    localparam int         CHECK_STEP = 5;

    logic       active;
    logic [2:0] step;
    logic [2:0] cycle;
    logic [4:0] code;            // code applied to the leg under calibration
    logic [4:0] final_code;
    logic       expect_strong;
    logic [4:0] kept;
    logic [4:0] bit_mask;
    logic       finishing;

    // A strong leg has too many slices on, so the trial bit is dropped.
    assign bit_mask  = 5'd1 << (3'd4 - step);
    assign kept      = zq_strong ? (code & ~bit_mask) : code;
    assign finishing = cycle == 3'd7 && step == CHECK_STEP[2:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active        <= 1'b0;
            leg           <= 2'd0;
            step          <= 3'd0;
            cycle         <= 3'd0;
            code          <= CODE_START;
            final_code    <= 5'd0;
            expect_strong <= 1'b0;
            zqp           <= CODE_START;
            zqn           <= CODE_START;
            zqt           <= CODE_START;
            fail          <= 1'b0;
            done          <= 1'b0;
        end else begin
            fail <= 1'b0;
            if (!enable) begin
                active <= 1'b0;
            end else if (start) begin
                active <= 1'b1;
                done   <= 1'b0;
                leg    <= 2'd0;
                step   <= 3'd0;
                cycle  <= 3'd0;
                code   <= CODE_START;
            end else if (active) begin
                cycle <= cycle + 3'd1;

                // The comparator is read at the end of each 8-cycle step.
                if (cycle == 3'd7) begin
                    if (step < 3'd4) begin
                        code <= kept | (bit_mask >> 1);
                        step <= step + 3'd1;
                    end else if (step == 3'd4) begin
                        // The last trial was one side of the final code, so
                        // the check measures the other side.
                        final_code    <= kept;
                        expect_strong <= !zq_strong;
                        code          <= zq_strong ? kept : ((kept == 5'd31) ? kept : kept + 5'd1);
                        step          <= CHECK_STEP[2:0];
                    end else begin
                        code <= CODE_START;
                        step <= 3'd0;
                        if (zq_strong != expect_strong || final_code == 5'd0 || final_code == 5'd31) begin
                            fail   <= 1'b1;
                            active <= 1'b0;
                        end else if (leg == 2'd2) begin
                            active <= 1'b0;
                            done   <= 1'b1;
                        end else begin
                            leg <= leg + 2'd1;
                        end
                    end
                end
            end

            // APPLIED CODES
            // A leg keeps its final code once its check has passed.
            if (enable && active) begin
                case (leg)
                    2'd0:    zqp <= finishing ? final_code : code;
                    2'd1:    zqn <= finishing ? final_code : code;
                    default: zqt <= finishing ? final_code : code;
                endcase
            end
        end
    end

endmodule
