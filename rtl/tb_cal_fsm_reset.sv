`timescale 1ns/1ps

module tb_cal_fsm_reset;

    localparam int OUTPUTS = 10;

    logic        clk = 1'b1;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        recal = 1'b0;
    logic [3:0]  code_d = 4'd0;
    logic        cal;
    logic [14:0] force_rows;
    logic        half;
    logic [6:0]  offset;
    logic [4:0]  gain;
    logic        offset_half;
    logic        gain_half;
    logic        gain_quarter;
    logic [3:0]  bow;
    logic        cal_done;

    bit          unknown [OUTPUTS];
    int          unknown_outputs = 0;
    int          wrong_values = 0;

    cal_fsm dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .en          (en),
        .recal       (recal),
        .code_d      (code_d),
        .cal         (cal),
        .force_rows  (force_rows),
        .half        (half),
        .offset      (offset),
        .gain        (gain),
        .offset_half (offset_half),
        .gain_half   (gain_half),
        .gain_quarter(gain_quarter),
        .bow         (bow),
        .cal_done    (cal_done)
    );

    always #25 clk = ~clk;

    task automatic sample();
        if ($isunknown(cal))         unknown[0] = 1;
        if ($isunknown(force_rows))  unknown[1] = 1;
        if ($isunknown(half))        unknown[2] = 1;
        if ($isunknown(offset))      unknown[3] = 1;
        if ($isunknown(gain))        unknown[4] = 1;
        if ($isunknown(offset_half)) unknown[5] = 1;
        if ($isunknown(gain_half))   unknown[6] = 1;
        if ($isunknown(cal_done))    unknown[7] = 1;
        if ($isunknown(bow))         unknown[8] = 1;
        if ($isunknown(gain_quarter)) unknown[9] = 1;
        if ({cal, force_rows, half, offset, gain, offset_half, gain_half, cal_done} !==
            {1'b0, 15'd0, 1'b0, 7'd97, 5'd8, 1'b0, 1'b0, 1'b0} || bow !== 4'd3 || gain_quarter !== 1'b0)
            wrong_values++;
    endtask

    initial begin
        // power-up state is unknown and is not sampled
        repeat (3) @(posedge clk);

        // assert away from a clock edge, the reset is asynchronous
        #10 rst_n = 1'b0;
        #1 sample();
        repeat (3) begin
            @(posedge clk);
            #1 sample();
        end

        @(negedge clk) rst_n = 1'b1;
        repeat (10) begin
            @(posedge clk);
            #1 sample();
        end

        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[i])
                unknown_outputs++;
        $display("wrong_reset_values = %0d", wrong_values);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
