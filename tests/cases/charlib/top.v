// ---------------------------------------------------------------------------
// top.v  Three ports wired straight through
// ---------------------------------------------------------------------------

module top (input a, input b, input c, output x, output y, output z);
    assign x = a;
    assign y = b;
    assign z = c;
endmodule
