`timescale 1ns/100ps

// line constants, shared with the engine's testbench
package cal_fsm_line;
    // The level 1.5 sits 6 LSB below mid-scale, which is 40 offset codes, so the anchor word is
    // scaled about the word that puts comparator 2 at mid-supply, 40 above the mid-scale word.
    localparam int PIVOT = 132;
    // line capacitance at gain code 0 in fortieths of Cu, comparator bank included
    localparam int LINE_BASE = 2000;
endpackage

module cal_fsm #(
    parameter logic [8:0]  PIVOT     = 9'(cal_fsm_line::PIVOT),
    parameter logic [12:0] LINE_BASE = 13'(cal_fsm_line::LINE_BASE)
) (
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
    output logic        gain_quarter,
    output logic [3:0]  bow,
    output logic        cal_done
);

    localparam logic [6:0]  OFFSET_MID    = 7'd97;
    localparam logic [4:0]  GAIN_MID      = 5'd8;
    localparam logic [6:0]  OFFSET_MSB    = 7'b100_0000;
    localparam logic [5:0]  SPAN_MSB      = 6'b10_0000;
    localparam logic [14:0] ROWS_BOTTOM   = 15'h0001;
    localparam logic [14:0] ROWS_MID      = 15'h007f;
    localparam logic [14:0] ROWS_TOP      = 15'h1fff;

    // 3.9 Cu a gain code; the span word counts half codes (the half-step group is its last search
    // bit) and the quarter group centres what the search leaves
    localparam logic [12:0] LINE_HALF     = 13'd78;
    localparam logic [12:0] LINE_QUARTER  = 13'd39;
    localparam logic [12:0] LINE_FIRST    = 13'(LINE_BASE + LINE_HALF * SPAN_MSB);
    // bow fingers: code 3 is neutral, each code above it lowers the end thresholds
    localparam logic [3:0]  BOW_NEUTRAL   = 4'd3;

    typedef enum logic [1:0] {
        IDLE,
        OFFSET_ANCHOR,
        GAIN_SEARCH,
        OFFSET_MIDSCALE
    } pass_t;

    pass_t      pass;
    logic [2:0] position;
    logic [6:0] anchor_offset;
    logic       en_last;

    logic       start;
    logic       keep;
    logic [6:0] trial_mask;
    logic [6:0] next_mask;
    logic [6:0] offset_decided;
    logic [5:0] span;
    logic [5:0] span_decided;
    logic [5:0] span_trial;
    logic [6:0] gain_offset;
    logic [6:0] gain_offset_kept;
    logic [6:0] gain_offset_dropped;
    logic [6:0] anchor_final;
    logic [3:0] bow_code;
    logic [3:0] bow_kept;
    logic [3:0] bow_dropped;

    // anchor word moved to another line capacitance, holding the level of comparator 2 in volts;
    // the word is taken from its centre (word + 0.5), since the search truncates
    function automatic logic [6:0] rescale(input logic [6:0] word, input logic [5:0] half_codes,
                                           input logic with_quarter);
        logic [12:0] capacitance;
        logic [8:0]  distance;
        logic [22:0] product;
        logic [9:0]  shift;
        begin
            capacitance = LINE_BASE + LINE_HALF * half_codes + (with_quarter ? LINE_QUARTER : 13'd0);
            distance    = 2 * (PIVOT - word) - 9'd1;
            product     = distance * capacitance;
            shift       = 10'((product + LINE_FIRST) / (2 * LINE_FIRST));
            if (shift > 10'(PIVOT))
                rescale = 7'd0;
            else if (shift < 10'(PIVOT - 9'd127))
                rescale = 7'd127;
            else
                rescale = 7'(PIVOT - shift);
        end
    endfunction

    function automatic logic [3:0] bow_from(input logic [6:0] anchor_word, input logic [6:0] midscale_word);
        logic signed [8:0] distance;
        logic signed [9:0] scaled;
        logic signed [9:0] sum;
        begin
            distance = $signed({2'b00, anchor_word}) - $signed({2'b00, midscale_word});
            scaled   = (distance < 0) ? -((-distance * 3 + 2) >>> 2) : (distance * 3 + 2) >>> 2;
            sum      = scaled + $signed({6'd0, BOW_NEUTRAL});
            bow_from = (sum < 0) ? 4'd0 : (sum > 15) ? 4'd15 : 4'(sum);
        end
    endfunction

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
        case (pass)
            OFFSET_ANCHOR:
                if (code_d < 4'd2)
                    keep = 1'b1;
            GAIN_SEARCH:
                if (code_d >= 4'd14)
                    keep = 1'b1;
            default:
                if (code_d < 4'd8)
                    keep = 1'b1;
        endcase
    end

    // trial bit resolved
    assign trial_mask     = 7'd1 << position;
    assign next_mask      = trial_mask >> 1;
    assign offset_decided = keep ? offset : offset & ~trial_mask;
    // the span word is the gain word and the half-step group, in half codes
    assign span           = {gain, gain_half};
    assign span_decided   = keep ? span : span & ~trial_mask[5:0];
    assign span_trial     = span_decided | next_mask[5:0];

    // The code is valid only late in the cycle, so both outcomes of a trial are worked out from
    // the registered words and the code merely selects one. The selection is written as and-or
    // because synthesis shares the two arithmetic paths of a multiplexer into one, which puts the
    // whole rescale after the code again.
    assign gain_offset_kept    = rescale(anchor_offset, span | next_mask[5:0], 1'b0);
    assign gain_offset_dropped = rescale(anchor_offset, (span & ~trial_mask[5:0]) | next_mask[5:0], 1'b0);
    assign gain_offset         = ({7{keep}} & gain_offset_kept) | ({7{!keep}} & gain_offset_dropped);

    // bow: where the mid-scale word leaves the anchor line, in offset codes; three quarters of
    // it is applied, because the end comparators' own spread inflates the estimate
    assign anchor_final = rescale(anchor_offset, {gain, gain_half}, 1'b1);
    assign bow_kept     = bow_from(anchor_final, offset);
    assign bow_dropped  = bow_from(anchor_final, offset & ~trial_mask);
    assign bow_code     = ({4{keep}} & bow_kept) | ({4{!keep}} & bow_dropped);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pass          <= IDLE;
            position      <= 3'd0;
            anchor_offset <= OFFSET_MID;
            en_last       <= 1'b0;
            cal           <= 1'b0;
            force_rows    <= '0;
            half          <= 1'b0;
            offset        <= OFFSET_MID;
            gain          <= GAIN_MID;
            offset_half   <= 1'b0;
            gain_half     <= 1'b0;
            gain_quarter  <= 1'b0;
            bow           <= BOW_NEUTRAL;
            cal_done      <= 1'b0;
        end else begin
            en_last <= en;

            // a request while a calibration runs is ignored
            case (pass)
                IDLE: begin
                    if (start) begin
                        pass        <= OFFSET_ANCHOR;
                        position    <= 3'd6;
                        cal         <= 1'b1;
                        force_rows  <= ROWS_BOTTOM;
                        half        <= 1'b1;
                        offset       <= OFFSET_MSB;
                        gain         <= SPAN_MSB[5:1];
                        offset_half  <= 1'b0;
                        gain_half    <= 1'b0;
                        gain_quarter <= 1'b0;
                        bow          <= BOW_NEUTRAL;
                        cal_done    <= 1'b0;
                    end
                end

                OFFSET_ANCHOR: begin
                    if (position != 3'd0) begin
                        position <= position - 3'd1;
                        offset   <= offset_decided | next_mask;
                    end else begin
                        pass          <= GAIN_SEARCH;
                        position      <= 3'd5;
                        anchor_offset <= offset_decided;
                        offset        <= offset_decided;
                        force_rows    <= ROWS_TOP;
                    end
                end

                GAIN_SEARCH: begin
                    if (position != 3'd0) begin
                        position  <= position - 3'd1;
                        gain      <= span_trial[5:1];
                        gain_half <= span_trial[0];
                        offset    <= gain_offset;
                    end else begin
                        // the quarter group goes on here, so that the last offset pass sees
                        // every capacitance that the line will have
                        pass         <= OFFSET_MIDSCALE;
                        position     <= 3'd6;
                        gain         <= span_decided[5:1];
                        gain_half    <= span_decided[0];
                        gain_quarter <= 1'b1;
                        offset       <= OFFSET_MSB;
                        force_rows   <= ROWS_MID;
                    end
                end

                OFFSET_MIDSCALE: begin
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
                        bow         <= bow_code;
                        cal_done    <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
