// PRBS7 checkers on the aligned words, with an error counter per wire.
module prbs_check #(
    parameter int WIRES = 8
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                start,        // confirm window
    input  logic                abort,
    input  logic                monitor,      // count during traffic as well
    input  logic                clear,
    input  logic [WIRES*16-1:0] aligned,
    output logic [WIRES*16-1:0] errors,
    output logic                finish,
    output logic                pass
);

    localparam logic [3:0] CONFIRM_WORDS = 4'd8;
    localparam logic [4:0] RESYNC_ERRORS = 5'd4;   // more wrong bits in one word reseed the wire

    logic                busy;
    logic [3:0]          checked;
    logic                seeded;
    logic                clean;
    logic [WIRES*7-1:0]  state;
    logic [WIRES*7-1:0]  state_next;
    logic [WIRES*16-1:0] expected;
    logic [4:0]          wrong [WIRES];
    logic                any_wrong;

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] total;
        total = 5'd0;
        for (int i = 0; i < 16; i++)
            total = total + 5'(bits[i]);
        ones = total;
    endfunction

    // The newest bit sits in bit 0 of the state, so a seed is the last seven
    // bits of a word in reverse order.
    function automatic logic [6:0] seed_from(input logic [15:0] word);
        logic [6:0] seed;
        for (int j = 0; j < 7; j++)
            seed[j] = word[15 - j];
        seed_from = seed;
    endfunction

    // EXPECTED WORDS
    for (genvar w = 0; w < WIRES; w++) begin : g_wire
        prbs7_word u_prbs (
            .state      (state[7*w +: 7]),
            .word       (expected[16*w +: 16]),
            .state_next (state_next[7*w +: 7])
        );
        assign wrong[w] = ones(expected[16*w +: 16] ^ aligned[16*w +: 16]);
    end

    always_comb begin
        any_wrong = 1'b0;
        for (int w = 0; w < WIRES; w++)
            any_wrong = any_wrong | (wrong[w] != 5'd0);
    end

    // CHECK AND COUNT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy    <= 1'b0;
            checked <= 4'd0;
            seeded  <= 1'b0;
            clean   <= 1'b0;
            state   <= '0;
            errors  <= '0;
            finish  <= 1'b0;
            pass    <= 1'b0;
        end else begin
            finish <= 1'b0;

            if (start) begin
                busy    <= 1'b1;
                checked <= 4'd0;
                seeded  <= 1'b0;
                clean   <= 1'b1;
                pass    <= 1'b0;
                errors  <= '0;
            end else if (abort) begin
                busy <= 1'b0;
            end

            if (!start && (busy || monitor)) begin
                if (!seeded) begin
                    seeded <= 1'b1;
                    for (int w = 0; w < WIRES; w++)
                        state[7*w +: 7] <= seed_from(aligned[16*w +: 16]);
                end else begin
                    // A wire that has lost the sequence (far end restarted or a
                    // slip) reseeds at once rather than counting every word wrong.
                    for (int w = 0; w < WIRES; w++)
                        state[7*w +: 7] <= (wrong[w] > RESYNC_ERRORS) ? seed_from(aligned[16*w +: 16])
                                                                      : state_next[7*w +: 7];
                    for (int w = 0; w < WIRES; w++)
                        errors[16*w +: 16] <= (errors[16*w +: 16] > 16'hFFFF - 16'(wrong[w]))
                                            ? 16'hFFFF : errors[16*w +: 16] + 16'(wrong[w]);
                    if (busy) begin
                        checked <= checked + 4'd1;
                        clean   <= clean && !any_wrong;
                        if (checked == CONFIRM_WORDS - 4'd1) begin
                            busy   <= 1'b0;
                            finish <= 1'b1;
                            pass   <= clean && !any_wrong;
                        end
                    end
                end
            end else if (!busy && !monitor) begin
                seeded <= 1'b0;
            end

            if (clear) errors <= '0;
        end
    end

endmodule
