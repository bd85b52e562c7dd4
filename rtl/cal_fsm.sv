`timescale 1ns/100ps

module cal_fsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        recal,
    input  logic [3:0]  code_d,
    output logic        cal,
    output logic [14:0] force_rows,
    output logic        half,
    output logic [6:0]  offset,
    output logic [4:0]  gain,
    output logic        offset_half,
    output logic        gain_half,
    output logic        cal_done
);

    localparam logic [6:0]  OFFSET_MID    = 7'd97;
    localparam logic [4:0]  GAIN_MID      = 5'd8;
    // The first offset pass runs at gain code 0, where the line has the least
    // capacitance, so the offset word reaches both drift extremes there.
    localparam logic [4:0]  GAIN_FIRST    = 5'd0;
    localparam logic [6:0]  OFFSET_MSB    = 7'b100_0000;
    localparam logic [4:0]  GAIN_MSB      = 5'b1_0000;
    localparam logic [14:0] ROWS_MID      = 15'h007f;
    // line capacitance in tenths of Cu: 45.1 at gain code 0, 3.9 a code
    localparam logic [10:0] LINE_BASE     = 11'd451;
    localparam logic [10:0] LINE_STEP     = 11'd39;
    localparam logic [17:0] LINE_FIRST    = 18'(LINE_BASE + LINE_STEP * GAIN_FIRST);
    localparam logic [14:0] ROWS_TOP      = 15'h1fff;
    localparam logic [14:0] ROWS_BOTTOM   = 15'h0001;

    typedef enum logic [1:0] {
        IDLE,
        OFFSET_COARSE,
        GAIN_SEARCH,
        OFFSET_FINE
    } pass_t;

    pass_t      pass;
    logic [2:0] position;
    logic [6:0] coarse_offset;
    logic       en_last;

    logic       start;
    logic [2:0] code_upper;
    logic       code_msb;
    logic       position_odd;
    logic       keep;
    logic [6:0] trial_mask;
    logic [6:0] next_mask;
    logic [6:0] offset_decided;
    logic [4:0] gain_decided;
    logic [4:0] gain_trial;
    logic [6:0] scale_source;
    logic [4:0] scale_gain;
    logic [6:0] scaled_offset;

    // pass-1 offset rescaled to another gain code
    // The truncating search leaves the pass-1 word half a code low on average, so the
    // word is rescaled from its centre (word + 0.5), in half codes.
    function automatic logic [6:0] rescale(input logic [6:0] word, input logic [4:0] code);
        logic [10:0] span;
        logic [7:0]  distance;
        logic [18:0] product;
        logic [8:0]  shift;
        begin
            span     = LINE_BASE + LINE_STEP * code;
            distance = (word >= OFFSET_MID) ? {word - OFFSET_MID, 1'b1} : {OFFSET_MID - word, 1'b0} - 8'd1;
            product  = distance * span;
            // rounds to nearest, ties away from the mid code
            shift    = 9'((product + LINE_FIRST) / (2 * LINE_FIRST));
            if (word >= OFFSET_MID)
                rescale = (shift > 9'd127 - OFFSET_MID) ? 7'd127 : OFFSET_MID + shift[6:0];
            else
                rescale = (shift > 9'(OFFSET_MID)) ? 7'd0 : OFFSET_MID - shift[6:0];
        end
    endfunction

    assign code_upper   = code_d[3:1];
    assign code_msb     = code_d[3];
    assign position_odd = position[0];

    // request
    always_comb begin
        start = 1'b0;
        if (recal || (en && !en_last))
            start = 1'b1;
    end

    // comparison result
    // Decisions are made only through if statements, so an x or z code falls to
    // the else branch and a known bit is stored.
    always_comb begin
        keep = 1'b0;
        if (pass == GAIN_SEARCH) begin
            if (position_odd) begin
                if (code_upper == 3'b000)
                    keep = 1'b1;
            end else begin
                if (code_upper == 3'b111)
                    keep = 1'b1;
            end
        end else begin
            if (code_msb == 1'b0)
                keep = 1'b1;
        end
    end

    // trial bit resolved
    assign trial_mask     = 7'd1 << position;
    assign next_mask      = trial_mask >> 1;
    assign offset_decided = keep ? offset : offset & ~trial_mask;
    assign gain_decided   = keep ? gain : gain & ~trial_mask[4:0];
    assign gain_trial     = gain_decided | next_mask[4:0];

    // offset for the next gain trial
    assign scale_source  = (pass == OFFSET_COARSE) ? offset_decided : coarse_offset;
    assign scale_gain    = (pass == OFFSET_COARSE) ? GAIN_MSB : gain_trial;
    assign scaled_offset = rescale(scale_source, scale_gain);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pass          <= IDLE;
            position      <= 3'd0;
            coarse_offset <= OFFSET_MID;
            en_last       <= 1'b0;
            cal           <= 1'b0;
            force_rows    <= '0;
            half          <= 1'b0;
            offset        <= OFFSET_MID;
            gain          <= GAIN_MID;
            offset_half   <= 1'b0;
            gain_half     <= 1'b0;
            cal_done      <= 1'b0;
        end else begin
            en_last <= en;

            // a request while a calibration runs is ignored
            case (pass)
                IDLE: begin
                    if (start) begin
                        pass        <= OFFSET_COARSE;
                        position    <= 3'd6;
                        cal         <= 1'b1;
                        force_rows  <= ROWS_MID;
                        half        <= 1'b1;
                        offset      <= OFFSET_MSB;
                        gain        <= GAIN_FIRST;
                        offset_half <= 1'b0;
                        gain_half   <= 1'b0;
                        cal_done    <= 1'b0;
                    end
                end

                OFFSET_COARSE: begin
                    if (position != 3'd0) begin
                        position <= position - 3'd1;
                        offset   <= offset_decided | next_mask;
                    end else begin
                        pass          <= GAIN_SEARCH;
                        position      <= 3'd4;
                        coarse_offset <= offset_decided;
                        offset        <= scaled_offset;
                        gain          <= GAIN_MSB;
                        force_rows    <= ROWS_TOP;
                    end
                end

                GAIN_SEARCH: begin
                    if (position != 3'd0) begin
                        position   <= position - 3'd1;
                        gain       <= gain_trial;
                        offset     <= scaled_offset;
                        force_rows <= position_odd ? ROWS_TOP : ROWS_BOTTOM;
                    end else begin
                        pass       <= OFFSET_FINE;
                        position   <= 3'd6;
                        gain       <= gain_decided;
                        offset     <= OFFSET_MSB;
                        force_rows <= ROWS_MID;
                    end
                end

                OFFSET_FINE: begin
                    if (position != 3'd0) begin
                        position <= position - 3'd1;
                        offset   <= offset_decided | next_mask;
                    end else begin
                        pass        <= IDLE;
                        cal         <= 1'b0;
                        force_rows  <= '0;
                        half        <= 1'b0;
                        offset      <= offset_decided;
                        offset_half <= 1'b1;
                        gain_half   <= 1'b1;
                        cal_done    <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
