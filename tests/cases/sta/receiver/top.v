// ---------------------------------------------------------------------------
// top.v  Buffer driving a receiver through one net
// ---------------------------------------------------------------------------
module top (in, out);
  input in;
  output out;
  wire n1;
  BUF u1 (.A(in), .X(n1));
  RCV u2 (.A(n1), .Y(out));
endmodule
