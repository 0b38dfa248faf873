// Training, register and gearbox logic of one yarrow-duplex link.
module phy_ctrl #(
    parameter int WIRES = 8
) (
    // TX CLOCKS AND RESET
    input  logic                  tx_wclk,
    input  logic                  tx_qclk,
    input  logic                  rst_n,
    input  logic                  end_a,

    // APB
    input  logic                  psel,
    input  logic                  penable,
    input  logic                  pwrite,
    input  logic [11:0]           paddr,
    input  logic [31:0]           pwdata,
    output logic [31:0]           prdata,
    output logic                  pready,
    output logic                  pslverr,

    // CORE DATA
    input  logic [WIRES*16-1:0]   tx_data,
    output logic [WIRES*16-1:0]   rx_data,
    output logic                  link_up,
    output logic [3:0]            status,

    // TRANSMIT PATH
    output logic [WIRES*4-1:0]    ser_d,
    output logic                  drv_quiet,
    output logic [4:0]            zqp,
    output logic [4:0]            zqn,
    output logic [4:0]            zqt,
    output logic                  zq_en,
    output logic [1:0]            zq_sel,
    input  logic                  zq_strong,

    // RECEIVE PATH
    input  logic                  rx_wclk,
    input  logic                  rx_qclk,
    input  logic [WIRES*4-1:0]    des_q,
    input  logic                  edge_q,
    output logic [5:0]            dly_code,
    output logic [WIRES*24-1:0]   trim_n,
    output logic [WIRES*24-1:0]   trim_p
);

    localparam int BUNDLE = WIRES * 69 + 7;   // read-back snapshot from the receive domain

    // RESETS PER CLOCK
    logic tx_wclk_rst_n;
    logic tx_qclk_rst_n;
    logic rx_wclk_rst_n;
    logic rx_qclk_rst_n;

    reset_sync u_tx_wclk_reset (.clk(tx_wclk), .rst_n(rst_n), .rst_sync_n(tx_wclk_rst_n));
    reset_sync u_tx_qclk_reset (.clk(tx_qclk), .rst_n(rst_n), .rst_sync_n(tx_qclk_rst_n));
    reset_sync u_rx_wclk_reset (.clk(rx_wclk), .rst_n(rst_n), .rst_sync_n(rx_wclk_rst_n));
    reset_sync u_rx_qclk_reset (.clk(rx_qclk), .rst_n(rst_n), .rst_sync_n(rx_qclk_rst_n));

    // TRANSMIT DOMAIN SIGNALS
    logic [2:0]          slot;
    logic                guard;
    logic [8:0]          count;
    logic                failed;
    logic [2:0]          content;
    logic                prbs_restart;
    logic                zq_start;
    logic                zq_enable;
    logic                zq_fail;
    logic                zq_done;
    logic [4:0]          zqp_trained;
    logic [4:0]          zqn_trained;
    logic [4:0]          zqt_trained;
    logic                rx_run;
    logic [1:0]          rx_task;
    logic                rx_done_sync;
    logic                rx_pass_sync;
    logic                rx_reason_sync;
    logic                track_enable;
    logic                prbs_enable;
    logic                zq_override;
    logic                trim_override;
    logic                delay_override;
    logic [14:0]         zq_forced;
    logic [5:0]          dly_forced;
    logic [WIRES*24-1:0] trim_n_forced;
    logic [WIRES*24-1:0] trim_p_forced;
    logic                error_clear;
    logic [WIRES*16-1:0] tx_words;
    logic                tx_quiet;
    logic [BUNDLE-1:0]   bundle_tx;
    logic                track_level;
    logic                monitor_level;

    // RECEIVE DOMAIN SIGNALS
    logic [WIRES*16-1:0] rx_words;
    logic [3:0]          rx_votes;
    logic [WIRES*24-1:0] trim_n_trained;
    logic [WIRES*24-1:0] trim_p_trained;
    logic [5:0]          dly_trained;
    logic                delay_locked;
    logic [WIRES*4-1:0]  rotation;
    logic [WIRES-1:0]    aligned;
    logic [WIRES*16-1:0] errors;
    logic                rx_done;
    logic                rx_pass;
    logic                rx_reason;
    logic                error_clear_rx;
    logic [BUNDLE-1:0]   bundle_rx;

    // SEQUENCER
    training_sequencer u_sequencer (
        .clk            (tx_wclk),
        .rst_n          (tx_wclk_rst_n),
        .end_a          (end_a),
        .zq_override    (zq_override),
        .trim_override  (trim_override),
        .delay_override (delay_override),
        .prbs_enable    (prbs_enable),
        .zq_fail        (zq_fail),
        .zq_fail_leg    (zq_sel),
        .rx_done        (rx_done_sync),
        .rx_pass        (rx_pass_sync),
        .rx_reason      (rx_reason_sync),
        .slot           (slot),
        .guard          (guard),
        .count          (count),
        .status         (status),
        .link_up        (link_up),
        .failed         (failed),
        .content        (content),
        .prbs_restart   (prbs_restart),
        .zq_start       (zq_start),
        .zq_enable      (zq_enable),
        .rx_run         (rx_run),
        .rx_task        (rx_task)
    );

    // ZQ
    zq_sar u_zq (
        .clk       (tx_wclk),
        .rst_n     (tx_wclk_rst_n),
        .start     (zq_start),
        .enable    (zq_enable),
        .zq_strong (zq_strong),
        .zqp       (zqp_trained),
        .zqn       (zqn_trained),
        .zqt       (zqt_trained),
        .leg       (zq_sel),
        .fail      (zq_fail),
        .done      (zq_done)
    );

    assign zq_en = zq_enable;
    assign zqp   = zq_override ? zq_forced[4:0]   : zqp_trained;
    assign zqn   = zq_override ? zq_forced[9:5]   : zqn_trained;
    assign zqt   = zq_override ? zq_forced[14:10] : zqt_trained;

    // TRANSMIT PATH
    tx_pattern #(.WIRES(WIRES)) u_pattern (
        .clk          (tx_wclk),
        .rst_n        (tx_wclk_rst_n),
        .end_a        (end_a),
        .content      (content),
        .prbs_restart (prbs_restart),
        .tx_data      (tx_data),
        .words        (tx_words),
        .quiet        (tx_quiet)
    );

    tx_gearbox #(.WIRES(WIRES)) u_tx_gearbox (
        .wclk       (tx_wclk),
        .wclk_rst_n (tx_wclk_rst_n),
        .qclk       (tx_qclk),
        .qclk_rst_n (tx_qclk_rst_n),
        .words      (tx_words),
        .quiet      (tx_quiet),
        .ser_d      (ser_d),
        .drv_quiet  (drv_quiet)
    );

    // RECEIVE PATH
    rx_gearbox #(.WIRES(WIRES)) u_rx_gearbox (
        .wclk       (rx_wclk),
        .wclk_rst_n (rx_wclk_rst_n),
        .qclk       (rx_qclk),
        .qclk_rst_n (rx_qclk_rst_n),
        .des_q      (des_q),
        .edge_q     (edge_q),
        .words      (rx_words),
        .votes      (rx_votes)
    );

    rx_ctrl #(.WIRES(WIRES)) u_rx (
        .clk          (rx_wclk),
        .rst_n        (rx_wclk_rst_n),
        .run          (rx_run),
        .task_id      (rx_task),
        .track        (track_level),
        .monitor      (monitor_level),
        .error_clear  (error_clear_rx),
        .words        (rx_words),
        .votes        (rx_votes),
        .trim_n       (trim_n_trained),
        .trim_p       (trim_p_trained),
        .dly_code     (dly_trained),
        .delay_locked (delay_locked),
        .rx_data      (rx_data),
        .rotation     (rotation),
        .aligned      (aligned),
        .errors       (errors),
        .done         (rx_done),
        .pass         (rx_pass),
        .reason       (rx_reason)
    );

    // Codes go to the analog blocks as static levels. An override only
    // selects the register value, so it works with the receive clock absent.
    assign trim_n   = trim_override ? trim_n_forced : trim_n_trained;
    assign trim_p   = trim_override ? trim_p_forced : trim_p_trained;
    assign dly_code = delay_override ? dly_forced : dly_trained;

    // CROSSINGS
    // Levels are registered before they cross, so no gate glitch reaches a synchroniser.
    always_ff @(posedge tx_wclk or negedge tx_wclk_rst_n) begin
        if (!tx_wclk_rst_n) begin
            track_level   <= 1'b0;
            monitor_level <= 1'b0;
        end else begin
            track_level   <= track_enable && link_up && !delay_override;
            monitor_level <= prbs_enable && link_up;
        end
    end

    sync_level #(.WIDTH(3)) u_result_sync (
        .clk   (tx_wclk),
        .rst_n (tx_wclk_rst_n),
        .d     ({rx_done, rx_pass, rx_reason}),
        .q     ({rx_done_sync, rx_pass_sync, rx_reason_sync})
    );

    pulse_sync u_error_clear_sync (
        .src_clk   (tx_wclk),
        .src_rst_n (tx_wclk_rst_n),
        .src_pulse (error_clear),
        .dst_clk   (rx_wclk),
        .dst_rst_n (rx_wclk_rst_n),
        .dst_pulse (error_clear_rx)
    );

    assign bundle_rx = {trim_n_trained, trim_p_trained, errors, rotation, aligned,
                        delay_locked, dly_trained};

    cdc_mailbox #(
        .WIDTH (BUNDLE),
        .RESET ({{WIRES*8{6'd32}}, {WIRES*21{1'b0}}, 7'd0})
    ) u_read_back (
        .src_clk   (rx_wclk),
        .src_rst_n (rx_wclk_rst_n),
        .src_data  (bundle_rx),
        .dst_clk   (tx_wclk),
        .dst_rst_n (tx_wclk_rst_n),
        .dst_data  (bundle_tx)
    );

    // REGISTERS
    apb_regs #(.WIRES(WIRES)) u_registers (
        .clk            (tx_wclk),
        .rst_n          (tx_wclk_rst_n),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .pslverr        (pslverr),
        .status         (status),
        .link_up        (link_up),
        .slot           (slot),
        .guard          (guard),
        .count          (count),
        .zq_codes       ({zqt, zqn, zqp}),
        .dly_trained    (bundle_tx[5:0]),
        .delay_locked   (bundle_tx[6]),
        .aligned        (bundle_tx[7 +: WIRES]),
        .rotation       (bundle_tx[7 + WIRES +: WIRES*4]),
        .errors         (bundle_tx[7 + WIRES*5 +: WIRES*16]),
        .trim_p_trained (bundle_tx[7 + WIRES*21 +: WIRES*24]),
        .trim_n_trained (bundle_tx[7 + WIRES*45 +: WIRES*24]),
        .track_enable   (track_enable),
        .prbs_enable    (prbs_enable),
        .zq_override    (zq_override),
        .trim_override  (trim_override),
        .delay_override (delay_override),
        .zq_forced      (zq_forced),
        .dly_forced     (dly_forced),
        .trim_n_forced  (trim_n_forced),
        .trim_p_forced  (trim_p_forced),
        .error_clear    (error_clear)
    );

endmodule
