`timescale 1ns/100ps

// d_cosim takes the vectors most significant bit first in the node list, port by port:
// din   = {clk, rst_n, en, recal, code_d[3:0]}
// dout  = {cal_done, gain_half, offset_half, gain[4:0], offset[6:0], half, force_rows[14:0], cal}
// trim  = {gain_quarter, bow[3:0]}
// known is low while any output holds x or z; the benches fail their run on it.
// No output vector is wider than 32 bits: with a 37-bit one the Icarus shim stalled the transient.
module cal_fsm_cosim (
    input  logic [7:0]  din,
    output logic [31:0] dout,
    output logic [4:0]  trim,
    output logic        known
);

    cal_fsm fsm (
        .clk          (din[7]),
        .rst_n        (din[6]),
        .en           (din[5]),
        .recal        (din[4]),
        .code_d       (din[3:0]),
        .cal          (dout[0]),
        .force_rows   (dout[15:1]),
        .half         (dout[16]),
        .offset       (dout[23:17]),
        .gain         (dout[28:24]),
        .offset_half  (dout[29]),
        .gain_half    (dout[30]),
        .cal_done     (dout[31]),
        .gain_quarter (trim[4]),
        .bow          (trim[3:0])
    );

    assign known = !$isunknown(dout) && !$isunknown(trim);

endmodule
