// Slot sequencer for link training, counted on the transmit word clock from reset.
module training_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       end_a,
    input  logic       zq_override,
    input  logic       trim_override,
    input  logic       delay_override,
    input  logic       prbs_enable,
    input  logic       zq_fail,
    input  logic [1:0] zq_fail_leg,
    input  logic       rx_done,          // synchronised, with rx_pass and rx_reason settled before it
    input  logic       rx_pass,
    input  logic       rx_reason,
    output logic [2:0] slot,
    output logic       guard,
    output logic [8:0] count,
    output logic [3:0] status,
    output logic       link_up,
    output logic       failed,
    output logic [2:0] content,
    output logic       prbs_restart,
    output logic       zq_start,
    output logic       zq_enable,
    output logic       rx_run,
    output logic [1:0] rx_task
);

    // SLOTS
    localparam logic [2:0] SLOT_SETTLE  = 3'd0;
    localparam logic [2:0] SLOT_ZQ      = 3'd1;
    localparam logic [2:0] SLOT_TRIM_A  = 3'd2;
    localparam logic [2:0] SLOT_TRIM_B  = 3'd3;
    localparam logic [2:0] SLOT_DELAY   = 3'd4;
    localparam logic [2:0] SLOT_ALIGN   = 3'd5;
    localparam logic [2:0] SLOT_CONFIRM = 3'd6;
    localparam logic [2:0] SLOT_DONE    = 3'd7;

    localparam logic [8:0] GUARD_LAST    = 9'd15;
    localparam logic [8:0] VERDICT_CYCLE = 9'd7;    // guard cycle by which an rx step must have answered
    localparam logic [8:0] TRIM_SWITCH   = 9'd134;  // driver goes from high to low between the pairs

    // RECEIVE TASKS
    localparam logic [1:0] TASK_TRIM    = 2'd0;
    localparam logic [1:0] TASK_DELAY   = 2'd1;
    localparam logic [1:0] TASK_ALIGN   = 2'd2;
    localparam logic [1:0] TASK_CONFIRM = 2'd3;

    // STATUS CODES
    localparam logic [3:0] STATUS_TRAINING      = 4'd0;
    localparam logic [3:0] STATUS_LINK_UP       = 4'd1;
    localparam logic [3:0] STATUS_ZQP           = 4'd2;
    localparam logic [3:0] STATUS_TRIM_N        = 4'd5;
    localparam logic [3:0] STATUS_TRIM_P        = 4'd6;
    localparam logic [3:0] STATUS_TRIM_SILENT   = 4'd7;
    localparam logic [3:0] STATUS_DELAY_NO_EDGE = 4'd8;
    localparam logic [3:0] STATUS_DELAY_CHECK   = 4'd9;
    localparam logic [3:0] STATUS_ALIGN         = 4'd10;
    localparam logic [3:0] STATUS_CONFIRM       = 4'd11;

    // CONTENT SENT
    localparam logic [2:0] CONTENT_QUIET = 3'd0;
    localparam logic [2:0] CONTENT_HIGH  = 3'd1;
    localparam logic [2:0] CONTENT_LOW   = 3'd2;
    localparam logic [2:0] CONTENT_TRAIN = 3'd3;
    localparam logic [2:0] CONTENT_PRBS  = 3'd4;
    localparam logic [2:0] CONTENT_DATA  = 3'd5;

    logic       pending;
    logic [1:0] pending_task;    // the next slot's task may already be set when the verdict comes
    logic       own_task;
    logic [1:0] next_task;
    logic [8:0] work_last;

    always_comb begin
        case (slot)
            SLOT_SETTLE:  work_last = 9'd15;
            SLOT_ZQ:      work_last = 9'd143;
            SLOT_TRIM_A:  work_last = 9'd287;
            SLOT_TRIM_B:  work_last = 9'd287;
            SLOT_DELAY:   work_last = 9'd159;
            SLOT_ALIGN:   work_last = 9'd127;
            SLOT_CONFIRM: work_last = 9'd15;
            default:      work_last = 9'd0;
        endcase
    end

    // Task of the slot whose guard is running, started when that guard ends.
    always_comb begin
        case (slot)
            SLOT_TRIM_A:  own_task = end_a && !trim_override;
            SLOT_TRIM_B:  own_task = !end_a && !trim_override;
            SLOT_DELAY:   own_task = !delay_override;
            SLOT_ALIGN:   own_task = 1'b1;
            SLOT_CONFIRM: own_task = 1'b1;
            default:      own_task = 1'b0;
        endcase
        case (slot + 3'd1)
            SLOT_DELAY:   next_task = TASK_DELAY;
            SLOT_ALIGN:   next_task = TASK_ALIGN;
            SLOT_CONFIRM: next_task = TASK_CONFIRM;
            default:      next_task = TASK_TRIM;
        endcase
    end

    // SLOT COUNTER AND VERDICTS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot         <= SLOT_SETTLE;
            guard        <= 1'b0;
            count        <= 9'd0;
            status       <= STATUS_TRAINING;
            link_up      <= 1'b0;
            failed       <= 1'b0;
            pending      <= 1'b0;
            pending_task <= TASK_TRIM;
            rx_task      <= TASK_TRIM;
        end else if (!failed) begin
            if (guard) begin
                if (count == GUARD_LAST) begin
                    guard        <= 1'b0;
                    count        <= 9'd0;
                    pending      <= own_task;
                    pending_task <= rx_task;
                    if (slot == SLOT_DONE) begin
                        link_up <= 1'b1;
                        status  <= STATUS_LINK_UP;
                    end
                end else begin
                    count <= count + 9'd1;
                end
            end else if (slot != SLOT_DONE) begin
                if (count == work_last) begin
                    slot    <= slot + 3'd1;
                    guard   <= 1'b1;
                    count   <= 9'd0;
                    rx_task <= next_task;
                end else begin
                    count <= count + 9'd1;
                end
            end

            if (pending && rx_done) begin
                pending <= 1'b0;
                if (!rx_pass) begin
                    failed <= 1'b1;
                    case (pending_task)
                        TASK_TRIM:  status <= rx_reason ? STATUS_TRIM_P : STATUS_TRIM_N;
                        TASK_DELAY: status <= rx_reason ? STATUS_DELAY_CHECK : STATUS_DELAY_NO_EDGE;
                        TASK_ALIGN: status <= STATUS_ALIGN;
                        default:    status <= STATUS_CONFIRM;
                    endcase
                end
            end else if (pending && guard && count == VERDICT_CYCLE) begin
                pending <= 1'b0;
                failed  <= 1'b1;
                case (pending_task)
                    TASK_TRIM:  status <= STATUS_TRIM_SILENT;
                    TASK_DELAY: status <= STATUS_DELAY_NO_EDGE;
                    TASK_ALIGN: status <= STATUS_ALIGN;
                    default:    status <= STATUS_CONFIRM;
                endcase
            end

            if (zq_fail) begin
                failed <= 1'b1;
                status <= STATUS_ZQP + {2'd0, zq_fail_leg};
            end
        end
    end

    assign rx_run = pending;

    // CONTENT SENT
    // A sender switches when the guard in front of the slot starts.
    always_comb begin
        content = CONTENT_QUIET;
        if (!failed) begin
            case (slot)
                SLOT_TRIM_A, SLOT_TRIM_B:
                    if ((slot == SLOT_TRIM_A) == end_a)
                        content = (guard || count < TRIM_SWITCH) ? CONTENT_HIGH : CONTENT_LOW;
                SLOT_ALIGN:   content = CONTENT_TRAIN;
                SLOT_CONFIRM: content = CONTENT_PRBS;
                SLOT_DONE:    content = (guard || prbs_enable) ? CONTENT_PRBS : CONTENT_DATA;
                default:      content = CONTENT_QUIET;
            endcase
        end
    end

    assign prbs_restart = slot == SLOT_ALIGN && !guard && count == work_last;
    assign zq_enable    = slot == SLOT_ZQ && !zq_override && !failed;
    assign zq_start     = zq_enable && guard && count == GUARD_LAST;

endmodule
