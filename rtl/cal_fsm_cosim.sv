// Flat-vector wrapper of cal_fsm for the ngspice d_cosim instance.

`timescale 1ns / 1ps

module cal_fsm_cosim (
    input  logic [2:0]  din,    // clk rst_n q
    output logic [11:0] dout    // code[5:0] rep_rst chop cmp_clk csa_rst csa_pre cal_done
);

    cal_fsm fsm (
        .clk     (din[2]),
        .rst_n   (din[1]),
        .q       (din[0]),
        .code    (dout[11:6]),
        .rep_rst (dout[5]),
        .chop    (dout[4]),
        .cmp_clk (dout[3]),
        .csa_rst (dout[2]),
        .csa_pre (dout[1]),
        .cal_done(dout[0])
    );

endmodule
