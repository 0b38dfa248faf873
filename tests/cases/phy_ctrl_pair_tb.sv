`timescale 1ns / 1ps
// Two phy_ctrl ends joined by a bit-level stand-in for the analog lane.
module phy_ctrl_pair_tb;

    localparam int WIRES = 8;

    // CASE SELECTION
    int    rotation_bits;        // lane delay from A to B in bits, sets B's rotation
    int    reset_skew;           // B's reset released this many word cycles after A's (negative: before)
    int    zq_target;            // code at which zq_strong turns high, 99 for an open resistor
    bit    b_absent;             // B sends no clock and no data
    bit    a_clock_lost;         // A's forwarded clock never reaches B
    bit    edges_stuck;          // A's edge slicer never changes
    bit    drift;                // A's edge slicer turns late at a growing code after link up
    bit    forced;               // A's ZQ and trims are overridden before training
    bit    prbs;                 // both ends send and count PRBS7 after link up
    bit    corrupt = 0;          // flips one bit a word on wire 2 towards A
    int    lock_a = 21;
    int    max_cycles;

    // CLOCKS
    logic qclk_a = 0, qclk_b = 0;
    logic wclk_a = 0, wclk_b = 0;
    logic [1:0] divider_a = 0, divider_b = 0;
    logic clocks_b_on;

    always #1.6 qclk_a = ~qclk_a;
    initial begin
        #0.7;
        forever #1.6 qclk_b = clocks_b_on ? ~qclk_b : 1'b0;
    end
    always @(posedge qclk_a) begin
        divider_a <= divider_a + 2'd1;
        if (divider_a == 2'd1) wclk_a <= 1'b1;
        if (divider_a == 2'd3) wclk_a <= 1'b0;
    end
    always @(posedge qclk_b) begin
        divider_b <= divider_b + 2'd1;
        if (divider_b == 2'd1) wclk_b <= 1'b1;
        if (divider_b == 2'd3) wclk_b <= 1'b0;
    end

    // ENDS
    logic rst_a_n = 1, rst_b_n = 1;
    logic [WIRES*4-1:0]  ser_a, ser_b, des_a, des_b;
    logic                quiet_a, quiet_b;
    logic [WIRES*16-1:0] tx_data_a, tx_data_b, rx_data_a, rx_data_b;
    logic [WIRES*24-1:0] trim_n_a, trim_p_a, trim_n_b, trim_p_b;
    logic [5:0]          dly_a, dly_b;
    logic [4:0]          zqp_a, zqn_a, zqt_a, zqp_b, zqn_b, zqt_b;
    logic [1:0]          zq_sel_a, zq_sel_b;
    logic                zq_en_a, zq_en_b, strong_a = 0, strong_b = 0;
    logic                link_a, link_b;
    logic [3:0]          status_a, status_b;
    logic                edge_a = 0, edge_b = 0;
    logic [31:0]         prdata_a, prdata_b;
    logic                pready_a, pready_b, pslverr_a, pslverr_b;
    logic                psel = 0, psel_b = 0, penable = 0, pwrite = 0;
    logic [11:0]         paddr = 0;
    logic [31:0]         pwdata = 0;

    phy_ctrl #(.WIRES(WIRES)) end_a (
        .tx_wclk(wclk_a), .tx_qclk(qclk_a), .rst_n(rst_a_n), .end_a(1'b1),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata_a), .pready(pready_a), .pslverr(pslverr_a),
        .tx_data(tx_data_a), .rx_data(rx_data_a), .link_up(link_a), .status(status_a),
        .ser_d(ser_a), .drv_quiet(quiet_a), .zqp(zqp_a), .zqn(zqn_a), .zqt(zqt_a),
        .zq_en(zq_en_a), .zq_sel(zq_sel_a), .zq_strong(strong_a),
        .rx_wclk(wclk_b), .rx_qclk(qclk_b), .des_q(des_a), .edge_q(edge_a),
        .dly_code(dly_a), .trim_n(trim_n_a), .trim_p(trim_p_a));

    phy_ctrl #(.WIRES(WIRES)) end_b (
        .tx_wclk(wclk_b), .tx_qclk(qclk_b), .rst_n(rst_b_n), .end_a(1'b0),
        .psel(psel_b), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata_b), .pready(pready_b), .pslverr(pslverr_b),
        .tx_data(tx_data_b), .rx_data(rx_data_b), .link_up(link_b), .status(status_b),
        .ser_d(ser_b), .drv_quiet(quiet_b), .zqp(zqp_b), .zqn(zqn_b), .zqt(zqt_b),
        .zq_en(zq_en_b), .zq_sel(zq_sel_b), .zq_strong(strong_b),
        .rx_wclk(wclk_a && !a_clock_lost), .rx_qclk(qclk_a && !a_clock_lost), .des_q(des_b), .edge_q(edge_b),
        .dly_code(dly_b), .trim_n(trim_n_b), .trim_p(trim_p_b));

    // ZQ COMPARATORS
    function automatic logic [4:0] selected(input logic [1:0] leg, input logic [4:0] p, n, t);
        return leg == 2'd0 ? p : (leg == 2'd1 ? n : t);
    endfunction
    always @(posedge wclk_a) strong_a <= zq_target >= 32 ? 1'b1 : selected(zq_sel_a, zqp_a, zqn_a, zqt_a) > zq_target;
    always @(posedge wclk_b) strong_b <= selected(zq_sel_b, zqp_b, zqn_b, zqt_b) > 5'd12;

    // SLICERS
    // A slicer reads high while its trim is below its offset code. The far
    // end's bits arrive rotation_bits late, the own echo cancels.
    function automatic int offset_code(input int end_index, input int pair, input int slicer);
        return 20 + ((slicer * 7 + pair * 13 + end_index * 5) % 24);
    endfunction

    logic [63:0] stream_a [WIRES];
    logic [63:0] stream_b [WIRES];
    logic [15:0] quiet_history_a, quiet_history_b;
    logic [6:0]  noise = 7'h5A;

    always @(posedge qclk_a) begin
        noise <= {noise[5:0], noise[6] ^ noise[5]};
        quiet_history_a <= {quiet_history_a[14:0], quiet_a};
        for (int w = 0; w < WIRES; w++)
            stream_a[w] <= {stream_a[w][59:0], ser_a[4*w], ser_a[4*w+1], ser_a[4*w+2], ser_a[4*w+3]};
    end
    always @(posedge qclk_b) begin
        quiet_history_b <= {quiet_history_b[14:0], quiet_b};
        for (int w = 0; w < WIRES; w++)
            stream_b[w] <= {stream_b[w][59:0], ser_b[4*w], ser_b[4*w+1], ser_b[4*w+2], ser_b[4*w+3]};
    end

    function automatic logic decide(input logic far_quiet, input logic far_bit, input logic own_quiet,
                                    input logic own_bit, input logic [5:0] code_n, input logic [5:0] code_p,
                                    input int end_index, input int slicer, input logic random_bit);
        if (!far_quiet) return far_bit;
        if (own_quiet)  return random_bit;
        return own_bit ? (code_n < offset_code(end_index, 0, slicer))
                       : (code_p < offset_code(end_index, 1, slicer));
    endfunction

    always @(posedge qclk_a) begin
        for (int w = 0; w < WIRES; w++)
            for (int k = 0; k < 4; k++)
                des_b[4*w+k] <= decide(quiet_history_a[1 + rotation_bits / 4], stream_a[w][rotation_bits + 3 - k],
                                       quiet_b, ser_b[4*w+k], trim_n_b[24*w+6*k +: 6], trim_p_b[24*w+6*k +: 6],
                                       1, 4 * w + k, noise[k]);
    end
    always @(posedge qclk_b) begin
        for (int w = 0; w < WIRES; w++)
            for (int k = 0; k < 4; k++)
                des_a[4*w+k] <= (corrupt && w == 2 && k == 1 && divider_b == 2'd0) ^ decide(quiet_history_b[2], stream_b[w][4 + 3 - k],
                                       quiet_a, ser_a[4*w+k], trim_n_a[24*w+6*k +: 6], trim_p_a[24*w+6*k +: 6],
                                       0, 4 * w + k, noise[k]);
    end

    // EDGE SLICERS
    // An edge slicer reads high (late) from its lock code up, A's at lock_a and
    // B's above code 40, where its votes are random. With +soft, A's votes are
    // late with probability 0.15, 0.5 and 0.85 at one code below, at and above
    // its lock code.
    bit soft_votes;
    int seed = 1;
    function automatic logic soft_vote(input int code, input int lock, input int draw);
        if (code < lock - 1) return 1'b0;
        if (code > lock + 1) return 1'b1;
        return draw < (code == lock - 1 ? 150 : (code == lock ? 500 : 850));
    endfunction
    always @(posedge qclk_b)
        edge_a <= edges_stuck ? 1'b1 : (soft_votes ? soft_vote(dly_a, lock_a, $urandom(seed) % 1000) : (dly_a >= lock_a));
    always @(posedge qclk_a) edge_b <= (dly_b == 6'd40) ? noise[3] : (dly_b > 6'd40);

    // CORE DATA
    always @(posedge wclk_a) for (int w = 0; w < WIRES; w++) tx_data_a[16*w +: 16] <= tx_data_a[16*w +: 16] + 16'd1;
    always @(posedge wclk_b) for (int w = 0; w < WIRES; w++) tx_data_b[16*w +: 16] <= tx_data_b[16*w +: 16] + 16'd3;

    // APB
    task automatic apb_read(input logic [11:0] address, output logic [31:0] data, output logic error);
        @(negedge wclk_a);
        psel = 1; paddr = address; pwrite = 0;
        @(negedge wclk_a);
        penable = 1;
        @(posedge wclk_a);
        data = prdata_a; error = pslverr_a;
        @(negedge wclk_a);
        psel = 0; penable = 0;
    endtask

    task automatic apb_write(input logic [11:0] address, input logic [31:0] data, input bit to_b = 0);
        @(negedge wclk_a);
        psel = !to_b; psel_b = to_b; paddr = address; pwrite = 1; pwdata = data;
        @(negedge wclk_a);
        penable = 1;
        @(negedge wclk_a);
        psel = 0; psel_b = 0; penable = 0; pwrite = 0;
    endtask

    // CHECKS
    int failures = 0;

    task automatic expect_known(input string when);
        if ($isunknown({prdata_a, pready_a, pslverr_a, rx_data_a, link_a, status_a, ser_a, quiet_a,
                        zqp_a, zqn_a, zqt_a, zq_en_a, zq_sel_a, dly_a, trim_n_a, trim_p_a})) begin
            $display("FAIL unknown output at end A %s", when);
            failures++;
        end
        if ($isunknown({prdata_b, pready_b, pslverr_b, rx_data_b, link_b, status_b, ser_b, quiet_b,
                        zqp_b, zqn_b, zqt_b, zq_en_b, zq_sel_b, dly_b, trim_n_b, trim_p_b})) begin
            $display("FAIL unknown output at end B %s", when);
            failures++;
        end
    endtask

    task automatic expect_equal(input string what, input longint got, input longint wanted);
        if (got != wanted) begin
            $display("FAIL %s: %0d, expected %0d", what, got, wanted);
            failures++;
        end else begin
            $display("ok %s: %0d", what, got);
        end
    endtask

    int cycles;
    logic [31:0] value;
    logic        error;
    logic [15:0] first_word, second_word;

    initial begin
        if (!$value$plusargs("rotation=%d", rotation_bits)) rotation_bits = 5;
        if (!$value$plusargs("skew=%d", reset_skew))        reset_skew = 0;
        if (!$value$plusargs("zq=%d", zq_target))           zq_target = 14;
        if (!$value$plusargs("cycles=%d", max_cycles))      max_cycles = 1400;
        b_absent    = $test$plusargs("absent");
        drift       = $test$plusargs("drift");
        soft_votes  = $test$plusargs("soft");
        void'($value$plusargs("seed=%d", seed));
        a_clock_lost = $test$plusargs("lost");
        forced      = $test$plusargs("forced");
        prbs        = $test$plusargs("prbs");
        edges_stuck = $test$plusargs("stuck");
        clocks_b_on = !b_absent;
        for (int w = 0; w < WIRES; w++) begin
            stream_a[w] = 0; stream_b[w] = 0;
        end
        quiet_history_a = '1; quiet_history_b = '1;
        tx_data_a = 0; tx_data_b = 0;

        #0.5;
        rst_a_n = 0;
        rst_b_n = 0;
        #0.5;
        expect_known("in reset");
        repeat (5) @(posedge wclk_a);
        if (reset_skew >= 0) begin
            rst_a_n = 1;
            repeat (reset_skew) @(posedge wclk_a);
            rst_b_n = 1;
        end else begin
            rst_b_n = 1;
            repeat (-reset_skew) @(posedge wclk_a);
            rst_a_n = 1;
        end
        repeat (4) @(posedge wclk_a);
        expect_known("after reset");
        if (forced) begin
            apb_write(12'h00C, 32'h0009_0807);
            apb_write(12'h10C, 32'h0506_0708);
            apb_write(12'h008, 32'h0000_000D);
        end

        cycles = 0;
        while (cycles < max_cycles && !(link_a && link_b) && !(status_a > 1 || status_b > 1)) begin
            @(posedge wclk_a);
            cycles++;
        end
        repeat (40) @(posedge wclk_a);
        expect_known("after training");
        $display("status A %0d B %0d link A %0d B %0d after %0d cycles", status_a, status_b, link_a, link_b, cycles);
        $display("A zq %0d %0d %0d dly %0d  B zq %0d %0d %0d dly %0d", zqp_a, zqn_a, zqt_a, dly_a, zqp_b, zqn_b, zqt_b, dly_b);
        $display("A trim_n0 %0d trim_p0 %0d  B trim_n0 %0d trim_p0 %0d", trim_n_a[5:0], trim_p_a[5:0], trim_n_b[5:0], trim_p_b[5:0]);
        $display("RESULT status_a=%0d status_b=%0d cycles=%0d", status_a, status_b, cycles);

        if (link_a && link_b) begin
            // Traffic: consecutive words from the far counter must differ by its step.
            @(posedge wclk_a); first_word = rx_data_a[15:0];
            @(posedge wclk_a); second_word = rx_data_a[15:0];
            expect_equal("A receives B's counter step", 16'(second_word - first_word), 3);
            @(posedge wclk_b); first_word = rx_data_b[31:16];
            @(posedge wclk_b); second_word = rx_data_b[31:16];
            expect_equal("B receives A's counter step", 16'(second_word - first_word), 1);
            if (dly_a < lock_a - 1 || dly_a > lock_a + 1) begin
                $display("FAIL A trained dly_code %0d with its lock code at %0d", dly_a, lock_a);
                failures++;
            end
            if (dly_b < 6'd39 || dly_b > 6'd41) begin
                $display("FAIL B trained dly_code %0d with its lock code at 40", dly_b);
                failures++;
            end
            apb_read(12'h004, value, error);
            expect_equal("status register", value[3:0], 1);
            apb_read(12'h00C, value, error);
            expect_equal("zqp register", value[4:0], zqp_a);
            apb_read(12'h100, value, error);
            expect_equal("trim_n wire 0 slicer 0 register", value[5:0], trim_n_a[5:0]);
            apb_read(12'h014, value, error);
            $display("A rotations %h", value);
            apb_read(12'h7F0, value, error);
            expect_equal("pslverr on an unmapped address", error, 1);
            apb_read(12'h102, value, error);
            expect_equal("pslverr on an unaligned address", error, 1);
            apb_read(12'h000, value, error);
            expect_equal("no pslverr on ID", error, 0);
            expect_equal("ID", value, 32'h108);
        end
        if (link_a && link_b && forced) begin
            expect_equal("forced zqp", zqp_a, 7);
            expect_equal("forced zqn", zqn_a, 8);
            expect_equal("forced zqt", zqt_a, 9);
            expect_equal("forced trim_p wire 1 slicer 0", trim_p_a[24 +: 6], 8);
            expect_equal("forced trim_p wire 1 slicer 3", trim_p_a[24 + 18 +: 6], 5);
            expect_equal("trim_n wire 1 not forced by a trim_p write", trim_n_a[24 +: 6], 32);
            apb_read(12'h10C, value, error);
            expect_equal("forced trims read back", value, 32'h0506_0708);
            apb_write(12'h008, 32'h0000_0001);
            repeat (20) @(posedge wclk_a);
            apb_read(12'h10C, value, error);
            expect_equal("trained trim_p wire 1 read back", value[5:0], trim_p_a[24 +: 6]);
            expect_equal("skipped trim_p wire 1 slicer 0 at its reset code", trim_p_a[24 +: 6], 32);
        end
        if (link_a && link_b && drift) begin
            // The lock point moves up by 6 codes, one code every 200 words.
            for (int step = 0; step < 6; step++) begin
                lock_a++;
                repeat (200) @(posedge wclk_a);
            end
            repeat (100) @(posedge wclk_a);
            $display("A dly after drift %0d", dly_a);
            if (dly_a < lock_a - 1 || dly_a > lock_a) begin
                $display("FAIL tracking left dly_code at %0d with the lock point at %0d", dly_a, lock_a);
                failures++;
            end
            apb_write(12'h008, 32'h0000_0000);
            repeat (4) @(posedge wclk_a);
            first_word = 16'(dly_a);
            lock_a -= 4;
            repeat (300) @(posedge wclk_a);
            expect_equal("tracking disabled holds the code", dly_a, first_word);
            apb_write(12'h008, 32'h0000_0001);
            repeat (300) @(posedge wclk_a);
            if (dly_a < lock_a - 1 || dly_a > lock_a) begin
                $display("FAIL tracking enabled again left dly_code at %0d with the lock point at %0d", dly_a, lock_a);
                failures++;
            end
        end
        if (link_a && link_b && prbs) begin
            apb_write(12'h008, 32'h0000_0003);
            apb_write(12'h008, 32'h0000_0003, 1);
            repeat (10) @(posedge wclk_a);
            apb_write(12'h01C, 32'h1);
            repeat (60) @(posedge wclk_a);
            apb_read(12'h048, value, error);
            expect_equal("PRBS7 errors on a clean wire", value, 0);
            corrupt = 1;
            repeat (10) @(posedge wclk_a);
            corrupt = 0;
            repeat (20) @(posedge wclk_a);
            apb_read(12'h048, value, error);
            expect_equal("PRBS7 errors with 10 flipped bits", value, 10);
            apb_read(12'h044, value, error);
            expect_equal("PRBS7 errors on the neighbour", value, 0);
            apb_write(12'h01C, 32'h1);
            repeat (20) @(posedge wclk_a);
            apb_read(12'h048, value, error);
            expect_equal("PRBS7 errors after clear", value, 0);
        end
        $display("DONE failures=%0d", failures);
        $finish;
    end

endmodule
