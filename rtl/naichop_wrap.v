// ----------------------------------------------------------------------------
// naichop_wrap.v  vector ports of the controller for d_cosim
// ----------------------------------------------------------------------------

module naichop_wrap (
    input  wire [3:0] din,
    output wire [10:0] dout
);

    // din  = {clk, rst_n, cal_en, cmp}
    // dout = {ph, pq, cal, trim[4:0], strobe, dump, done}
    naichop_ctrl u_ctrl (
        .clk    (din[3]),
        .rst_n  (din[2]),
        .cal_en (din[1]),
        .cmp    (din[0]),
        .ph     (dout[10]),
        .pq     (dout[9]),
        .cal    (dout[8]),
        .trim   (dout[7:3]),
        .strobe (dout[2]),
        .dump   (dout[1]),
        .done   (dout[0])
    );

endmodule
