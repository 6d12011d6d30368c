// ngspice d_cosim wrapper: one input vector {m, rst_n, clk}, one output vector {run, fb, mc}
module divider_cosim (
    input  wire [7:0] din,
    output wire [2:0] dout
);
    divider core (
        .clk   (din[0]),
        .rst_n (din[1]),
        .m     (din[7:2]),
        .run   (dout[2]),
        .fb    (dout[1]),
        .mc    (dout[0])
    );
endmodule
