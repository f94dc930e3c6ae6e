// ngspice d_cosim top of csf_ctrl, with one input and one output vector.
`timescale 1ns / 1ps

module csf_ctrl_cosim (
    input  logic [13:0] pins,    // clk_ref, pd, code[6:0], trim[3:0], vcc_ok
    output logic [18:0] lines    // run, int_rst, acq, m[6:0], l[3:0], t[3:0], ready
);

    csf_ctrl core (
        .clk_ref (pins[13]),
        .pd      (pins[12]),
        .vcc_ok  (pins[0]),
        .code    (pins[11:5]),
        .trim    (pins[4:1]),
        .run     (lines[18]),
        .int_rst (lines[17]),
        .acq     (lines[16]),
        .m       (lines[15:9]),
        .l       (lines[8:5]),
        .t       (lines[4:1]),
        .ready   (lines[0])
    );

endmodule
