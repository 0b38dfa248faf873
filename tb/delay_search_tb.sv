// delay_loop's search on a fixed table of edge votes, one level for each delay code.
`timescale 1ns / 1ps

module delay_search_tb;

    localparam int CODES = 64;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [3:0] votes = 4'd0;
    logic [5:0] dly_code;
    logic       locked;
    logic       finish;
    logic       pass;
    logic       reason;

    logic       levels [CODES];
    string      path;
    int         limit;
    int         cycles;

    delay_loop dut (
        .clk, .rst_n, .start, .abort(1'b0), .track(1'b0), .votes,
        .dly_code, .locked, .finish, .pass, .reason
    );

    always #6.4 clk = ~clk;     // 78.125 MHz word clock

    // VOTES
    // ngspice is noiseless, so the edge slicer gives the same level every ck0 cycle at a
    // fixed code. They change on the falling edge, away from the edge that samples them.
    always @(negedge clk)
        votes <= {4{levels[dly_code]}};

    // SEARCH
    initial begin
        if (!$value$plusargs("votes=%s", path)) begin
            $display("error: no vote table given (+votes=FILE)");
            $finish(0);
        end
        if (!$value$plusargs("limit=%d", limit))
            limit = 200;
        $readmemb(path, levels);
        for (int code = 0; code < CODES; code++) begin
            if (levels[code] !== 1'b0 && levels[code] !== 1'b1) begin
                $display("error: %s gives no level for code %0d", path, code);
                $finish(0);
            end
        end

        // reset from a known high, so the asynchronous flops see an edge
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        cycles = 1;
        while (finish !== 1'b1 && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
        if (finish !== 1'b1) begin
            $display("error: no finish within %0d cycles of start", limit);
        end else begin
            $display("code = %0d", dly_code);
            $display("pass = %b", pass);
            $display("reason = %b", reason);
            $display("cycles = %0d", cycles);
        end
        $finish(0);
    end

endmodule
