// ---------------------------------------------------------------------------
// flat.v  The chip of chip.v as a flattened netlist names it
// ---------------------------------------------------------------------------

module chip (din, clk, rst_n, pad_tx);
  input  din;
  input  clk;
  input  rst_n;
  inout  pad_tx;
  wire   [3:0] gpio_out;
  wire   tx_q;

  sg13g2_buf_4       \u_io.u_tx_buf  (.A(din), .X(gpio_out[3]));
  sg13g2_IOPadOut4mA \u_io.u_pad[3].pad  (.c2p(gpio_out[3]), .pad(pad_tx));
  sg13g2_dfrbp_1     \gen[2].u_reg  (.D(gpio_out[3]), .CLK(clk), .RESET_B(rst_n), .Q(tx_q), .Q_N());
endmodule
