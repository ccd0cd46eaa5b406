// Flat-vector wrapper of cal_fsm for the ngspice d_cosim instance.

`timescale 1ns / 1ps

module cal_fsm_cosim (
    input  logic [2:0]  din,    // clk rst_n q
    output logic [12:0] dout    // code[5:0] rep_rst chop cmp_clk csa_rst csa_pre iu_start cal_done
);

    cal_fsm fsm (
        .clk     (din[2]),
        .rst_n   (din[1]),
        .q       (din[0]),
        .code    (dout[12:7]),
        .rep_rst (dout[6]),
        .chop    (dout[5]),
        .cmp_clk (dout[4]),
        .csa_rst (dout[3]),
        .csa_pre (dout[2]),
        .iu_start(dout[1]),
        .cal_done(dout[0])
    );

endmodule
