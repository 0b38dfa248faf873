// Two phy_ctrl ends joined by the cocotb channel model.
`timescale 1ns / 1ps

module link_tb #(
    parameter int WIRES = 8
) ();

  // END A
  logic                 a_tx_wclk = 1'b0;
  logic                 a_tx_qclk = 1'b0;
  logic                 a_rst_n;  // asserted by the bench, so its falling edge resets every domain
  logic                 a_psel = 1'b0;
  logic                 a_penable = 1'b0;
  logic                 a_pwrite = 1'b0;
  logic [11:0]          a_paddr = '0;
  logic [31:0]          a_pwdata = '0;
  logic [31:0]          a_prdata;
  logic                 a_pready;
  logic                 a_pslverr;
  logic [WIRES*16-1:0]  a_tx_data = '0;
  logic [WIRES*16-1:0]  a_rx_data;
  logic                 a_link_up;
  logic [3:0]           a_status;
  logic [WIRES*4-1:0]   a_ser_d;
  logic                 a_drv_quiet;
  logic [4:0]           a_zqp, a_zqn, a_zqt;
  logic                 a_zq_en;
  logic [1:0]           a_zq_sel;
  logic                 a_zq_strong = 1'b0;
  logic                 a_rx_wclk;
  logic                 a_rx_qclk;
  logic [WIRES*4-1:0]   a_des_q = '0;
  logic                 a_edge_q = 1'b0;
  logic [5:0]           a_dly_code;
  logic [WIRES*24-1:0]  a_trim_n, a_trim_p;

  // END B
  logic                 b_tx_wclk = 1'b0;
  logic                 b_tx_qclk = 1'b0;
  logic                 b_rst_n;
  logic                 b_psel = 1'b0;
  logic                 b_penable = 1'b0;
  logic                 b_pwrite = 1'b0;
  logic [11:0]          b_paddr = '0;
  logic [31:0]          b_pwdata = '0;
  logic [31:0]          b_prdata;
  logic                 b_pready;
  logic                 b_pslverr;
  logic [WIRES*16-1:0]  b_tx_data = '0;
  logic [WIRES*16-1:0]  b_rx_data;
  logic                 b_link_up;
  logic [3:0]           b_status;
  logic [WIRES*4-1:0]   b_ser_d;
  logic                 b_drv_quiet;
  logic [4:0]           b_zqp, b_zqn, b_zqt;
  logic                 b_zq_en;
  logic [1:0]           b_zq_sel;
  logic                 b_zq_strong = 1'b0;
  logic                 b_rx_wclk;
  logic                 b_rx_qclk;
  logic [WIRES*4-1:0]   b_des_q = '0;
  logic                 b_edge_q = 1'b0;
  logic [5:0]           b_dly_code;
  logic [WIRES*24-1:0]  b_trim_n, b_trim_p;

  // FORWARDED CLOCKS
  // Each receive clock is the far end's transmit clock after flight and D_clk at
  // the near end's delay code. The Python side sets the delays in picoseconds and
  // clears a_far_clock or b_far_clock to remove the far die.
  integer a_rx_delay_ps = 556;
  integer b_rx_delay_ps = 556;
  logic   a_far_clock = 1'b1;
  logic   b_far_clock = 1'b1;
  logic   a_rx_qclk_line = 1'b0, a_rx_wclk_line = 1'b0;
  logic   b_rx_qclk_line = 1'b0, b_rx_wclk_line = 1'b0;

  // Intra-assignment delays keep every edge, so a code change moves the
  // clock without dropping a cycle.
  always @(b_tx_qclk) a_rx_qclk_line <= #(a_rx_delay_ps / 1000.0) b_tx_qclk;
  always @(b_tx_wclk) a_rx_wclk_line <= #(a_rx_delay_ps / 1000.0) b_tx_wclk;
  always @(a_tx_qclk) b_rx_qclk_line <= #(b_rx_delay_ps / 1000.0) a_tx_qclk;
  always @(a_tx_wclk) b_rx_wclk_line <= #(b_rx_delay_ps / 1000.0) a_tx_wclk;

  assign a_rx_qclk = a_rx_qclk_line & a_far_clock;
  assign a_rx_wclk = a_rx_wclk_line & a_far_clock;
  assign b_rx_qclk = b_rx_qclk_line & b_far_clock;
  assign b_rx_wclk = b_rx_wclk_line & b_far_clock;

  // ENDS
  phy_ctrl #(.WIRES(WIRES)) end_a (
      .tx_wclk(a_tx_wclk), .tx_qclk(a_tx_qclk), .rst_n(a_rst_n), .end_a(1'b1),
      .psel(a_psel), .penable(a_penable), .pwrite(a_pwrite), .paddr(a_paddr),
      .pwdata(a_pwdata), .prdata(a_prdata), .pready(a_pready), .pslverr(a_pslverr),
      .tx_data(a_tx_data), .rx_data(a_rx_data), .link_up(a_link_up), .status(a_status),
      .ser_d(a_ser_d), .drv_quiet(a_drv_quiet),
      .zqp(a_zqp), .zqn(a_zqn), .zqt(a_zqt), .zq_en(a_zq_en), .zq_sel(a_zq_sel),
      .zq_strong(a_zq_strong),
      .rx_wclk(a_rx_wclk), .rx_qclk(a_rx_qclk), .des_q(a_des_q), .edge_q(a_edge_q),
      .dly_code(a_dly_code), .trim_n(a_trim_n), .trim_p(a_trim_p)
  );

  phy_ctrl #(.WIRES(WIRES)) end_b (
      .tx_wclk(b_tx_wclk), .tx_qclk(b_tx_qclk), .rst_n(b_rst_n), .end_a(1'b0),
      .psel(b_psel), .penable(b_penable), .pwrite(b_pwrite), .paddr(b_paddr),
      .pwdata(b_pwdata), .prdata(b_prdata), .pready(b_pready), .pslverr(b_pslverr),
      .tx_data(b_tx_data), .rx_data(b_rx_data), .link_up(b_link_up), .status(b_status),
      .ser_d(b_ser_d), .drv_quiet(b_drv_quiet),
      .zqp(b_zqp), .zqn(b_zqn), .zqt(b_zqt), .zq_en(b_zq_en), .zq_sel(b_zq_sel),
      .zq_strong(b_zq_strong),
      .rx_wclk(b_rx_wclk), .rx_qclk(b_rx_qclk), .des_q(b_des_q), .edge_q(b_edge_q),
      .dly_code(b_dly_code), .trim_n(b_trim_n), .trim_p(b_trim_p)
  );

endmodule
