// ngspice d_cosim top of csf_ctrl, with one input and one output vector.
`timescale 1ns / 1ps

module csf_ctrl_cosim (
    input  logic [15:0] pins,    // clk_ref, pd, code[6:0], trim[3:0], lock_quiet, lock_lost, vcc_ok
    output logic [20:0] lines    // run, int_rst, acq, m[6:0], l[3:0], t[3:0], lock_az, lock_tap, ready
);

    csf_ctrl core (
        .clk_ref    (pins[15]),
        .pd         (pins[14]),
        .code       (pins[13:7]),
        .trim       (pins[6:3]),
        .lock_quiet (pins[2]),
        .lock_lost  (pins[1]),
        .vcc_ok     (pins[0]),
        .run        (lines[20]),
        .int_rst    (lines[19]),
        .acq        (lines[18]),
        .m          (lines[17:11]),
        .l          (lines[10:7]),
        .t          (lines[6:3]),
        .lock_az    (lines[2]),
        .lock_tap   (lines[1]),
        .ready      (lines[0])
    );

endmodule
