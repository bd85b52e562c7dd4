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
    logic       en_last;
    logic       decision;

    logic       start;
    logic       keep;
    logic [6:0] trial_mask;
    logic [6:0] next_mask;
    logic [5:0] span;
    logic [6:0] anchor_offset;
    logic [6:0] gain_offset_kept;
    logic [6:0] gain_offset_dropped;
    logic [6:0] anchor_final;

    // words after the trial under decision, with its bit kept and dropped
    logic [6:0] offset_kept;
    logic [6:0] offset_dropped;
    logic [5:0] span_kept;
    logic [5:0] span_dropped;
    logic [6:0] anchor_kept;
    logic [6:0] anchor_dropped;
    logic [3:0] bow_kept;
    logic [3:0] bow_dropped;

    // the same pairs as registered, kept outcome at index 1
    logic [1:0][6:0] offset_outcome;
    logic [1:0][5:0] span_outcome;
    logic [1:0][6:0] anchor_outcome;
    logic [1:0][3:0] bow_outcome;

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

    // A slow comparator can leave code_d moving into the setup window of the deciding edge, so
    // the code reaches the single decision flop and nothing else. Both outcomes of every word are
    // registered on the same edge, and the decision picks one while clk is still high.
    assign offset        = offset_outcome[decision];
    assign span          = span_outcome[decision];
    assign gain          = span[5:1];
    assign gain_half     = span[0];
    assign anchor_offset = anchor_outcome[decision];
    assign bow           = bow_outcome[decision];

    // trial bits
    assign trial_mask = 7'd1 << position;
    assign next_mask  = trial_mask >> 1;

    // rescaled word of both outcomes
    assign gain_offset_kept    = rescale(anchor_offset, span | next_mask[5:0], 1'b0);
    assign gain_offset_dropped = rescale(anchor_offset, (span & ~trial_mask[5:0]) | next_mask[5:0], 1'b0);

    // bow: where the mid-scale word leaves the anchor line, in offset codes; three quarters of
    // it is applied, because the end comparators' own spread inflates the estimate
    assign anchor_final = rescale(anchor_offset, span, 1'b1);

    // Every pair is written on every edge. A word that the trial leaves alone gets the same value
    // in both halves, since the decision flop moves on with the next trial.
    always_comb begin
        offset_kept    = offset;
        offset_dropped = offset;
        span_kept      = span;
        span_dropped   = span;
        anchor_kept    = anchor_offset;
        anchor_dropped = anchor_offset;
        bow_kept       = bow;
        bow_dropped    = bow;

        case (pass)
            IDLE:
                if (start) begin
                    offset_kept    = OFFSET_MSB;
                    offset_dropped = OFFSET_MSB;
                    span_kept      = SPAN_MSB;
                    span_dropped   = SPAN_MSB;
                    bow_kept       = BOW_NEUTRAL;
                    bow_dropped    = BOW_NEUTRAL;
                end

            OFFSET_ANCHOR: begin
                offset_kept    = offset | next_mask;
                offset_dropped = (offset & ~trial_mask) | next_mask;
                if (position == 3'd0) begin
                    anchor_kept    = offset_kept;
                    anchor_dropped = offset_dropped;
                end
            end

            GAIN_SEARCH: begin
                span_kept    = span | 6'(next_mask);
                span_dropped = (span & 6'(~trial_mask)) | 6'(next_mask);
                if (position != 3'd0) begin
                    offset_kept    = gain_offset_kept;
                    offset_dropped = gain_offset_dropped;
                end else begin
                    offset_kept    = OFFSET_MSB;
                    offset_dropped = OFFSET_MSB;
                end
            end

            OFFSET_MIDSCALE: begin
                offset_kept    = offset | next_mask;
                offset_dropped = (offset & ~trial_mask) | next_mask;
                if (position == 3'd0) begin
                    bow_kept    = bow_from(anchor_final, offset_kept);
                    bow_dropped = bow_from(anchor_final, offset_dropped);
                end
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pass           <= IDLE;
            position       <= 3'd0;
            en_last        <= 1'b0;
            decision       <= 1'b1;
            cal            <= 1'b0;
            force_rows     <= '0;
            half           <= 1'b0;
            offset_outcome <= {2{OFFSET_MID}};
            span_outcome   <= {2{GAIN_MID, 1'b0}};
            anchor_outcome <= {2{OFFSET_MID}};
            bow_outcome    <= {2{BOW_NEUTRAL}};
            offset_half    <= 1'b0;
            gain_quarter   <= 1'b0;
            cal_done       <= 1'b0;
        end else begin
            en_last        <= en;
            offset_outcome <= {offset_kept, offset_dropped};
            span_outcome   <= {span_kept, span_dropped};
            anchor_outcome <= {anchor_kept, anchor_dropped};
            bow_outcome    <= {bow_kept, bow_dropped};

            // The decision flop holds while idle, so that a late code in compute mode cannot
            // disturb the trims.
            if (pass != IDLE)
                decision <= keep;

            // a request while a calibration runs is ignored
            case (pass)
                IDLE: begin
                    if (start) begin
                        pass         <= OFFSET_ANCHOR;
                        position     <= 3'd6;
                        cal          <= 1'b1;
                        force_rows   <= ROWS_BOTTOM;
                        half         <= 1'b1;
                        offset_half  <= 1'b0;
                        gain_quarter <= 1'b0;
                        cal_done     <= 1'b0;
                    end
                end

                OFFSET_ANCHOR: begin
                    if (position != 3'd0) begin
                        position <= position - 3'd1;
                    end else begin
                        pass       <= GAIN_SEARCH;
                        position   <= 3'd5;
                        force_rows <= ROWS_TOP;
                    end
                end

                GAIN_SEARCH: begin
                    if (position != 3'd0) begin
                        position <= position - 3'd1;
                    end else begin
                        // the quarter group goes on here, so that the last offset pass sees
                        // every capacitance that the line will have
                        pass         <= OFFSET_MIDSCALE;
                        position     <= 3'd6;
                        gain_quarter <= 1'b1;
                        force_rows   <= ROWS_MID;
                    end
                end

                OFFSET_MIDSCALE: begin
                    if (position != 3'd0) begin
                        position <= position - 3'd1;
                    end else begin
                        pass        <= IDLE;
                        cal         <= 1'b0;
                        force_rows  <= '0;
                        half        <= 1'b0;
                        offset_half <= 1'b1;
                        cal_done    <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
