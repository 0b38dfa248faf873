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

    assign prdata    = '0;
    assign pready    = 1'b1;
    assign pslverr   = 1'b0;
    assign rx_data   = '0;
    assign link_up   = 1'b0;
    assign status    = 4'd0;
    assign ser_d     = '0;
    assign drv_quiet = 1'b1;
    assign zqp       = 5'd16;
    assign zqn       = 5'd16;
    assign zqt       = 5'd16;
    assign zq_en     = 1'b0;
    assign zq_sel    = 2'd0;
    assign dly_code  = 6'd0;
    assign trim_n    = {WIRES*4{6'd32}};
    assign trim_p    = {WIRES*4{6'd32}};

endmodule
