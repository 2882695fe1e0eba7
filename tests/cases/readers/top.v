// ---------------------------------------------------------------------------
// top.v  Pad to flip-flop, flip-flops through buffers to two pads
// ---------------------------------------------------------------------------

module top (input clk, input rst_n, input pad_in, output pad_out, output pad_strong);
    wire from_pad;
    wire to_pad;
    wire to_strong;
    reg  captured;
    reg  launched;

    sg13g2_IOPadIn pad_input (.pad(pad_in), .p2c(from_pad));

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            captured <= 1'b0;
            launched <= 1'b0;
        end else begin
            captured <= from_pad;
            launched <= captured;
        end

    sg13g2_buf_4 drive (.A(launched), .X(to_pad));
    sg13g2_IOPadOut4mA pad_output (.c2p(to_pad), .pad(pad_out));

    sg13g2_buf_8 drive_strong (.A(captured), .X(to_strong));
    sg13g2_IOPadOut30mA pad_strong_output (.c2p(to_strong), .pad(pad_strong));
endmodule
