`timescale 1ns/100ps

// d_cosim takes the vectors most significant bit first in the node list, port by port:
// din   = {clk, rst_n, en, recal, tie, code_d[3:0]}
// dout  = {cal_done, gain_half, offset_half, gain[4:0], offset[6:0], half, force_rows[14:0], cal}
// trim  = {gain_quarter, bow[3:0]}
// known is low while any output holds x or z; the benches fail their run on it.
// No output vector is wider than 32 bits: with a 37-bit one the Icarus shim stalled the transient.
module cal_fsm_cosim (
    input  logic [8:0]  din,
    output logic [31:0] dout,
    output logic [4:0]  trim,
    output logic        known
);

    logic [31:0] dout_column;
    logic [4:0]  trim_column;
    logic [31:0] dout_tie;
    logic [4:0]  trim_tie;
    logic [3:0]  code_column;
    logic [3:0]  code_tie;
    logic        span_last;
    logic        middle_last;

    cal_fsm fsm (
        .clk          (din[8]),
        .rst_n        (din[7]),
        .en           (din[6]),
        .recal        (din[5]),
        .code_d       (code_column),
        .cal          (dout_column[0]),
        .force_rows   (dout_column[15:1]),
        .half         (dout_column[16]),
        .offset       (dout_column[23:17]),
        .gain         (dout_column[28:24]),
        .offset_half  (dout_column[29]),
        .gain_half    (dout_column[30]),
        .cal_done     (dout_column[31]),
        .gain_quarter (trim_column[4]),
        .bow          (trim_column[3:0])
    );

    // Bench only: a second engine on the same codes, except that its last span trial and its last
    // mid-scale trial get a code that decides the other way (its pass 2 is the span search and 3
    // the mid-scale pass). Its words drive the column while tie is high.
    assign code_column = din[3:0];
    assign span_last   = tie_engine.pass == 2'd2 && tie_engine.position == 3'd0;
    assign middle_last = tie_engine.pass == 2'd3 && tie_engine.position == 3'd0;
    assign code_tie    = span_last ? ((code_column >= 4'd14) ? 4'd0 : 4'd15)
                       : middle_last ? ((code_column < 4'd8) ? 4'd15 : 4'd0) : code_column;

    cal_fsm tie_engine (
        .clk          (din[8]),
        .rst_n        (din[7]),
        .en           (din[6]),
        .recal        (din[5]),
        .code_d       (code_tie),
        .cal          (dout_tie[0]),
        .force_rows   (dout_tie[15:1]),
        .half         (dout_tie[16]),
        .offset       (dout_tie[23:17]),
        .gain         (dout_tie[28:24]),
        .offset_half  (dout_tie[29]),
        .gain_half    (dout_tie[30]),
        .cal_done     (dout_tie[31]),
        .gain_quarter (trim_tie[4]),
        .bow          (trim_tie[3:0])
    );

    assign dout  = din[4] ? dout_tie : dout_column;
    assign trim  = din[4] ? trim_tie : trim_column;
    assign known = !$isunknown(dout) && !$isunknown(trim) && !$isunknown(din[4]);

endmodule
