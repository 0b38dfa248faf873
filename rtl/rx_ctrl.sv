// Receive-side training steps, run on the receive word clock at the sequencer's request.
module rx_ctrl #(
    parameter int WIRES = 8
) (
    input  logic                clk,
    input  logic                rst_n,

    // FROM THE TRANSMIT DOMAIN, UNSYNCHRONISED
    input  logic                run,
    input  logic [1:0]          task_id,
    input  logic                track,
    input  logic                monitor,
    input  logic                error_clear,     // already in this domain

    // GEARBOX
    input  logic [WIRES*16-1:0] words,
    input  logic [3:0]          votes,

    // CODES AND DATA
    output logic [WIRES*24-1:0] trim_n,
    output logic [WIRES*24-1:0] trim_p,
    output logic [5:0]          dly_code,
    output logic                delay_locked,
    output logic [WIRES*16-1:0] rx_data,
    output logic [WIRES*4-1:0]  rotation,
    output logic [WIRES-1:0]    aligned,
    output logic [WIRES*16-1:0] errors,

    // RESULT, READ THROUGH SYNCHRONISERS
    output logic                done,
    output logic                pass,
    output logic                reason
);

    localparam logic [1:0] TASK_TRIM    = 2'd0;
    localparam logic [1:0] TASK_DELAY   = 2'd1;
    localparam logic [1:0] TASK_ALIGN   = 2'd2;
    localparam logic [1:0] TASK_CONFIRM = 2'd3;

    logic       run_sync;
    logic       run_seen;
    logic [1:0] task_sync;
    logic [1:0] task_latched;
    logic       track_sync;
    logic       monitor_sync;
    logic       start;
    logic       abort;
    logic [1:0] settle;

    logic trim_finish, trim_pass, trim_reason;
    logic delay_finish, delay_pass, delay_reason;
    logic align_finish;
    logic confirm_finish, confirm_pass;
    logic finish;
    logic finish_pass;
    logic finish_reason;

    // REQUEST FROM THE SEQUENCER
    // The task is set long before run rises and is read only on that edge.
    sync_level #(.WIDTH(5)) u_request_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({monitor, track, task_id, run}),
        .q     ({monitor_sync, track_sync, task_sync, run_sync})
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_seen     <= 1'b0;
            task_latched <= TASK_TRIM;
        end else begin
            run_seen <= run_sync;
            if (start) task_latched <= task_sync;
        end
    end

    assign start = run_sync && !run_seen;
    assign abort = !run_sync;

    // STEPS
    trim_sar #(.WIRES(WIRES)) u_trim (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start && task_sync == TASK_TRIM),
        .abort  (abort),
        .words  (words),
        .trim_n (trim_n),
        .trim_p (trim_p),
        .finish (trim_finish),
        .pass   (trim_pass),
        .reason (trim_reason)
    );

    delay_loop u_delay (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start && task_sync == TASK_DELAY),
        .abort    (abort),
        .track    (track_sync),
        .votes    (votes),
        .dly_code (dly_code),
        .locked   (delay_locked),
        .finish   (delay_finish),
        .pass     (delay_pass),
        .reason   (delay_reason)
    );

    word_align #(.WIRES(WIRES)) u_align (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start && task_sync == TASK_ALIGN),
        .abort    (abort),
        .words    (words),
        .aligned  (rx_data),
        .rotation (rotation),
        .locked   (aligned),
        .finish   (align_finish)
    );

    prbs_check #(.WIRES(WIRES)) u_confirm (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start && task_sync == TASK_CONFIRM),
        .abort   (abort),
        .monitor (monitor_sync),
        .clear   (error_clear),
        .aligned (rx_data),
        .errors  (errors),
        .finish  (confirm_finish),
        .pass    (confirm_pass)
    );

    always_comb begin
        case (task_latched)
            TASK_TRIM:  {finish, finish_pass, finish_reason} = {trim_finish, trim_pass, trim_reason};
            TASK_DELAY: {finish, finish_pass, finish_reason} = {delay_finish, delay_pass, delay_reason};
            TASK_ALIGN: {finish, finish_pass, finish_reason} = {align_finish, 1'b1, 1'b0};
            default:    {finish, finish_pass, finish_reason} = {confirm_finish, confirm_pass, 1'b0};
        endcase
    end

    // RESULT
    // pass and reason settle two cycles before done rises, so the sequencer
    // never sees done with a stale result.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done   <= 1'b0;
            pass   <= 1'b0;
            reason <= 1'b0;
            settle <= 2'd0;
        end else if (!run_sync || start) begin
            done   <= 1'b0;
            pass   <= 1'b0;
            reason <= 1'b0;
            settle <= 2'd0;
        end else if (finish) begin
            pass   <= finish_pass;
            reason <= finish_reason;
            settle <= 2'd1;
        end else if (settle != 2'd0) begin
            settle <= settle + 2'd1;
            if (settle == 2'd2) done <= 1'b1;
        end
    end

endmodule
