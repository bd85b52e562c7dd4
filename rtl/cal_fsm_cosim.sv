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

    // engine 0 drives the column; engine 1 is the bench's tie engine
    logic [1:0][3:0]  code;
    logic [1:0][31:0] words;
    logic [1:0][4:0]  trims;
    logic             span_last;
    logic             middle_last;

    for (genvar index = 0; index < 2; index++) begin : engines
        cal_fsm fsm (
            .clk          (din[8]),
            .rst_n        (din[7]),
            .en           (din[6]),
            .recal        (din[5]),
            .code_d       (code[index]),
            .cal          (words[index][0]),
            .force_rows   (words[index][15:1]),
            .half         (words[index][16]),
            .offset       (words[index][23:17]),
            .gain         (words[index][28:24]),
            .offset_half  (words[index][29]),
            .gain_half    (words[index][30]),
            .cal_done     (words[index][31]),
            .gain_quarter (trims[index][4]),
            .bow          (trims[index][3:0])
        );
    end

    // Bench only: the tie engine takes the same codes, except that its last span trial and its
    // last mid-scale trial get a code that decides the other way (its pass 2 is the span search
    // and 3 the mid-scale pass). Its words drive the column while tie is high.
    assign span_last   = engines[1].fsm.pass == 2'd2 && engines[1].fsm.position == 3'd0;
    assign middle_last = engines[1].fsm.pass == 2'd3 && engines[1].fsm.position == 3'd0;
    assign code[0]     = din[3:0];
    assign code[1]     = span_last ? ((din[3:0] >= 4'd14) ? 4'd0 : 4'd15)
                       : middle_last ? ((din[3:0] < 4'd8) ? 4'd15 : 4'd0) : din[3:0];

    assign dout  = words[din[4]];
    assign trim  = trims[din[4]];
    assign known = !$isunknown(dout) && !$isunknown(trim) && !$isunknown(din[4]);

endmodule
