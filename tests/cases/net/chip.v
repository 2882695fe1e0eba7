// ---------------------------------------------------------------------------
// chip.v  Transmit pad of a small chip, for the worked example
// ---------------------------------------------------------------------------

module chip (din, clk, rst_n, pad_tx);
  input  din;
  input  clk;
  input  rst_n;
  inout  pad_tx;
  wire   tx_data;
  wire   tx_q;

  sg13g2_buf_4       u_tx_buf (.A(din), .X(tx_data));
  sg13g2_IOPadOut4mA u_pad_tx (.c2p(tx_data), .pad(pad_tx));
  sg13g2_dfrbp_1     u_tx_reg (.D(tx_data), .CLK(clk), .RESET_B(rst_n), .Q(tx_q), .Q_N());
endmodule
