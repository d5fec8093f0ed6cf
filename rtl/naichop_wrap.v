// ----------------------------------------------------------------------------
// naichop_wrap.v  vector ports of the controller for d_cosim
// ----------------------------------------------------------------------------

module naichop_wrap (
    input  wire [3:0] din,
    output wire [9:0] dout
);

    // din  = {clk, rst_n, cal_en, cmp}
    // dout = {ph, pq, cal, trim[4:0], strobe, done}
    naichop_ctrl u_ctrl (
        .clk    (din[3]),
        .rst_n  (din[2]),
        .cal_en (din[1]),
        .cmp    (din[0]),
        .ph     (dout[9]),
        .pq     (dout[8]),
        .cal    (dout[7]),
        .trim   (dout[6:2]),
        .strobe (dout[1]),
        .done   (dout[0])
    );

endmodule
