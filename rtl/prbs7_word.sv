// Sixteen bits of PRBS7 (x^7 + x^6 + 1) a cycle, bit 0 first.
module prbs7_word (
    input  logic [6:0]  state,       // bit 0 holds the newest bit
    output logic [15:0] word,
    output logic [6:0]  state_next
);

    function automatic logic [22:0] advance(input logic [6:0] start);
        logic [6:0]  register;
        logic [15:0] bits;
        register = start;
        for (int i = 0; i < 16; i++) begin
            bits[i]  = register[6] ^ register[5];
            register = {register[5:0], bits[i]};
        end
        advance = {register, bits};
    endfunction

    assign {state_next, word} = advance(state);

endmodule
