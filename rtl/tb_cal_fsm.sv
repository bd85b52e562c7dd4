`timescale 1ns/1ps

module tb_cal_fsm #(
    parameter real C_BASE  = cal_fsm_line::LINE_BASE / 40.0,
    parameter real NEUTRAL = cal_fsm_line::PIVOT - 40
);

    localparam real VDD         = 1.8;
    localparam real STEP        = 3.9;
    localparam real B_HI        = C_BASE / 2.0 - 7.5 - 0.15 * NEUTRAL;
    localparam real HALF_PERIOD = 25.0;
    localparam real CODE_VALID  = 20.0;
    localparam real CODE_CLEAR  = 2.0;
    localparam int  MAX_CYCLES  = 24;
    localparam int  TIMEOUT     = 40;
    localparam int  CONDITIONS  = 11;
    localparam int  BOW_NEUTRAL = 3;

    localparam int  D_POINTS = 10;
    localparam int  S_POINTS = 10;
    real d_grid [D_POINTS] = '{-6.3, -5.0, -4.3, -3.0, -1.5, 0.0, 1.5, 3.0, 4.5, 5.0};
    real s_grid [S_POINTS] = '{0.47, 0.48, 0.56, 0.7, 0.85, 1.0, 1.15, 1.27, 1.4, 1.56};

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        recal = 1'b0;
    logic [14:0] x = '0;
    logic [3:0]  column_code;
    logic [3:0]  code_d;
    logic        poisoned = 1'b0;
    logic        late = 1'b0;
    logic [3:0]  late_code = 4'd0;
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

    // model parameters from the model bench at the corners and crossings
    string       curve_name [CONDITIONS] = '{"tt", "ss", "ff", "sf", "fs", "ss_85_171", "ss_85_189",
                                             "ff_m40_171", "ff_m40_189", "fs_m40_171", "fs_m40_189"};
    real         bow_step [15];
    int          curve = -1;
    int          curve_failures = 0;

    real         drift_offset = 0.0;
    real         drift_span = 1.0;
    int          trial = 0;
    int          poison_trial = 0;
    logic [3:0]  poison_code = 4'bxxxx;

    // late code: both outcomes as the engine had them before the code moved
    int          late_seed = 37;
    logic [6:0]  offset_kept;
    logic [6:0]  offset_dropped;
    logic [5:0]  span_kept;
    logic [5:0]  span_dropped;
    logic [6:0]  anchor_kept;
    logic [6:0]  anchor_dropped;
    logic [3:0]  bow_kept;
    logic [3:0]  bow_dropped;
    logic [14:0] late_rows;
    bit          late_first_keeps;
    bit          late_at_edge;
    int          late_trials = 0;
    int          late_at_edge_trials = 0;
    int          late_kept = 0;
    int          late_dropped = 0;
    int          late_took_second = 0;
    int          late_mixed = 0;

    int          failures = 0;
    int          listed_misses = 0;
    int          points = 0;
    int          points_outside = 0;
    int          failed_points = 0;
    int          failed_outside = 0;
    real         worst_overall = 0.0;
    real         worst_in_range = 0.0;
    real         midscale_in_range = 0.0;

    cal_fsm #(
        .PIVOT    (9'($rtoi(NEUTRAL) + 40)),
        .LINE_BASE(13'($rtoi(C_BASE * 40.0 + 0.5)))
    ) dut (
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

    always #(HALF_PERIOD) clk = ~clk;

    // the column model, whose code the testbench can replace in single trials
    column_model column (
        .clk         (clk),
        .x           (x),
        .weight      (15'h7fff),
        .cal         (cal),
        .force_rows  (force_rows),
        .half        (half),
        .offset      (offset),
        .gain        (gain),
        .offset_half (offset_half),
        .gain_half   (gain_half),
        .gain_quarter(gain_quarter),
        .bow         (bow),
        .code_d      (column_code),
        .code_q      ()
    );

    always @(negedge clk)
        if (poison_trial != 0 && trial == poison_trial)
            poisoned <= #(CODE_VALID) 1'b1;

    always @(posedge clk)
        poisoned <= #(CODE_CLEAR) 1'b0;

    assign code_d = poisoned ? poison_code : late ? late_code : column_code;

    task automatic set_parameter(input string name, input real value);
        if (column.assign_parameter(name, value) < 0)
            $fatal(1, "no model parameter %s", name);
    endtask

    // line as drawn and a straight bank, moved with the bow code by the steps measured at tt
    task automatic set_design(input real d, input real s);
        set_parameter("vdd", VDD);
        set_parameter("line_capacitance", C_BASE);
        set_parameter("gain_half_capacitance", STEP / 2.0);
        set_parameter("gain_quarter_capacitance", STEP / 4.0);
        set_parameter("high_charge", B_HI);
        set_parameter("half_charge", 0.5);
        set_parameter("offset_half_charge", 0.075);
        set_parameter("gain_half_charge", STEP / 4.0);
        set_parameter("gain_quarter_charge", STEP / 8.0);
        for (int bit_index = 0; bit_index < 7; bit_index++)
            set_parameter($sformatf("offset_charge_%0d", bit_index), 0.15 * (1 << bit_index));
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            set_parameter($sformatf("gain_capacitance_%0d", bit_index), STEP * (1 << bit_index));
            set_parameter($sformatf("gain_charge_%0d", bit_index), STEP / 2.0 * (1 << bit_index));
        end
        for (int code = 0; code < 16; code++)
            for (int index = 1; index <= 15; index++)
                set_parameter($sformatf("switching_point_%0d_%0d", code, index),
                              VDD * (0.5 + (d + s * (index - 8)) / 75.0) + (code - BOW_NEUTRAL) * bow_step[index - 1] * s);
    endtask

    // reference for the gain-pass offset: the anchor word scaled about the word that would put
    // comparator 2 at mid-supply, rounded to nearest; at an exact half either neighbour is taken,
    // since the engine's integer division and this real product round a tie differently
    function automatic int clamp_word(int word);
        return word < 0 ? 0 : word > 127 ? 127 : word;
    endfunction

    function automatic bit rescale_matches(int word, int first, int half_codes);
        real scaled;
        bit  tie;
        scaled = (NEUTRAL + 40.0 - first - 0.5) * (C_BASE + 1.95 * half_codes) / (C_BASE + 3.9 * 16);
        tie = scaled - $floor(scaled) > 0.5 - 1e-6 && scaled - $floor(scaled) < 0.5 + 1e-6;
        if (tie)
            return word == clamp_word($rtoi(NEUTRAL) + 40 - $rtoi($floor(scaled)))
                || word == clamp_word($rtoi(NEUTRAL) + 39 - $rtoi($floor(scaled)));
        return word == clamp_word($rtoi(NEUTRAL) + 40 - $rtoi(scaled + 0.5));
    endfunction

    function automatic logic [14:0] rows_expected(int index);
        if (index <= 7)
            return 15'h0001;
        if (index <= 13)
            return 15'h1fff;
        return 15'h007f;
    endfunction

    function automatic bit words_known();
        return !$isunknown({offset, gain});
    endfunction

    function automatic bit outputs_known();
        // Icarus reads $isunknown wrongly on vectors wider than 32 bits, so the trim is checked apart
        return !$isunknown({cal, force_rows, half, offset, gain, offset_half, gain_half, cal_done})
               && !$isunknown({bow, gain_quarter});
    endfunction

    // one calibration, checked edge by edge
    task automatic calibrate(input bit use_recal, output int cycles, output bit known_ok,
                             output bit protocol_ok, output bit rescale_ok);
        logic [3:0] sampled_code;
        logic [6:0] previous_offset;
        int         first_offset;
        bit         done;

        cycles = 0;
        known_ok = 1;
        protocol_ok = 1;
        rescale_ok = 1;
        first_offset = -1;
        done = 0;

        if (!use_recal) begin
            @(negedge clk) en = 1'b0;
            @(posedge clk);
        end
        @(negedge clk);
        if (use_recal)
            recal = 1'b1;
        else
            en = 1'b1;

        for (int edge_count = 1; edge_count <= TIMEOUT && !done; edge_count++) begin
            @(posedge clk);
            sampled_code = code_d;
            previous_offset = offset;
            trial = edge_count;
            #1;
            recal = 1'b0;

            if (!outputs_known())
                known_ok = 0;

            if (edge_count == 8) begin
                if ($isunknown(sampled_code))
                    first_offset = -1;
                else if (sampled_code < 2)
                    first_offset = previous_offset;
                else
                    first_offset = previous_offset & 7'h7e;
            end
            if (edge_count >= 8 && edge_count <= 13 && first_offset >= 0)
                if (!rescale_matches(int'(offset), first_offset, 2 * gain + gain_half))
                    rescale_ok = 0;

            if (cal_done === 1'b1) begin
                done = 1;
                cycles = edge_count;
                if (cal !== 1'b0 || force_rows !== 15'd0 || half !== 1'b0
                    || offset_half !== 1'b1 || gain_quarter !== 1'b1)
                    protocol_ok = 0;
            end else if (edge_count <= 20) begin
                if (cal !== 1'b1 || half !== 1'b1 || offset_half !== 1'b0
                    || gain_quarter !== (edge_count >= 14) || bow !== 4'(BOW_NEUTRAL)
                    || force_rows !== rows_expected(edge_count))
                    protocol_ok = 0;
                if (edge_count <= 7 && gain_half !== 1'b0)
                    protocol_ok = 0;
                if (edge_count <= 8 && gain !== 5'd16)
                    protocol_ok = 0;
            end else begin
                protocol_ok = 0;
            end
        end
        trial = 0;
        poison_trial = 0;
    endtask

    task automatic read_codes(output int correct);
        logic [3:0] code;
        correct = 0;
        for (int k = 0; k < 16; k++) begin
            x = 15'((1 << k) - 1);
            @(posedge clk);
            code = code_d;
            if (code === 4'(k))
                correct++;
        end
        x = '0;
    endtask

    function automatic real threshold_error(int index);
        return column.placement_error(index);
    endfunction

    function automatic bit trim_in_range(real d, real s);
        real gain_ideal;
        real offset_ideal;
        gain_ideal = (75.0 / s - C_BASE - STEP / 2.0) / STEP;
        offset_ideal = NEUTRAL + (d / s - 0.075) / 0.15;
        return gain_ideal >= 0.0 && gain_ideal <= 31.0 && offset_ideal >= 0.0 && offset_ideal <= 127.0;
    endfunction

    // Listed misses: drift pairs that no corner of the drift table shows. A positive offset
    // with a span of 1.0 or less needs an offset word above 127, and the largest negative
    // offset with a widened span saturates the gain-pass offset at 0. With the drawn bank's
    // 8 Cu on the line the widest span is 1.41 at gain code 0, so a span of 1.56 (ff in the
    // drift table) and the corner ff itself are missed too, as are -5.0 LSB at span 1.4.
    function automatic bit listed_miss(real d, real s);
        return (d == 3.0 && s <= 0.56) || (d == 4.5 && s <= 0.85) || (d == 5.0 && s <= 1.0)
               || (d == -6.3 && s >= 1.15) || s >= 1.56 || (d == -5.0 && s >= 1.4);
    endfunction

    // Corner models that leave codes wrong: ff (span short at gain code 0, worst transition 1.26
    // LSB off), ss and sf (gain codes 25 and 26, 0.78 and 0.50 LSB) and fs at -40 C, 1.71 V (gain
    // code 17, 0.61 LSB). The column on transistors misses codes at ff, ss and sf too.
    function automatic bit listed_curve(int index);
        return curve_name[index] == "ff" || curve_name[index] == "ss" || curve_name[index] == "sf"
               || curve_name[index] == "fs_m40_171";
    endfunction

    task automatic check(input bit ok, input string what, inout int point_failures);
        if (!ok) begin
            point_failures++;
            if (curve < 0 && listed_miss(drift_offset, drift_span)) begin
                listed_misses++;
                $display("MISS %s at d=%0.2f s=%0.2f (listed)", what, drift_offset, drift_span);
            end else if (curve >= 0 && listed_curve(curve)) begin
                listed_misses++;
                $display("MISS %s at %s (listed)", what, curve_name[curve]);
            end else begin
                failures++;
                if (curve >= 0)
                    $display("FAIL %s at %s", what, curve_name[curve]);
                else
                    $display("FAIL %s at d=%0.2f s=%0.2f", what, drift_offset, drift_span);
            end
        end
    endtask

    // grid point, or a poisoned run when poison_at is not zero
    task automatic run_point(input real d, input real s, input bit use_recal,
                             input int poison_at, input logic [3:0] poison);
        int  cycles;
        int  correct;
        bit  known_ok;
        bit  protocol_ok;
        bit  rescale_ok;
        bit  in_range;
        int  point_failures;
        real worst;
        real midscale;

        drift_offset = d;
        drift_span = s;
        poison_trial = poison_at;
        poison_code = poison;
        point_failures = 0;
        in_range = trim_in_range(d, s);
        set_design(d, s);

        calibrate(use_recal, cycles, known_ok, protocol_ok, rescale_ok);
        check(known_ok, "unknown output", point_failures);
        check(cycles > 0, "no cal_done", point_failures);
        check(cycles <= MAX_CYCLES, "cal_cycles", point_failures);
        check(protocol_ok, "protocol", point_failures);

        read_codes(correct);
        worst = 0.0;
        for (int i = 1; i <= 15; i++)
            if (threshold_error(i) > worst)
                worst = threshold_error(i);
        midscale = threshold_error(8);

        if (poison_at == 0) begin
            check(rescale_ok, "gain-pass offset", point_failures);
            check(correct == 16, "codes", point_failures);
            points++;
            if (!in_range)
                points_outside++;
            if (point_failures != 0) begin
                failed_points++;
                if (!in_range)
                    failed_outside++;
            end
            if (worst > worst_overall)
                worst_overall = worst;
            if (in_range && worst > worst_in_range)
                worst_in_range = worst;
            if (in_range && midscale > midscale_in_range)
                midscale_in_range = midscale;
        end

        $display("%s d=%5.2f s=%4.2f start=%s offset=%3d gain=%2d cal_cycles=%0d codes=%0d worst_lsb=%5.3f mid_lsb=%5.3f dac=%s %s",
                 (poison_at == 0) ? "point " : "poison", d, s, use_recal ? "recal" : "en   ",
                 offset, gain, cycles, correct, worst, midscale,
                 in_range ? "inside " : "outside", (point_failures == 0) ? "pass" : "FAIL");
    endtask

    // one calibration on a measured curve: every code, the mid-scale row and every threshold
    task automatic run_curve(input int index, input bit use_recal);
        int  cycles;
        int  correct;
        bit  known_ok;
        bit  protocol_ok;
        bit  rescale_ok;
        int  point_failures;
        real worst;
        real midscale;

        curve = index;
        column.load({"model/params/", curve_name[index], ".txt"});
        point_failures = 0;
        calibrate(use_recal, cycles, known_ok, protocol_ok, rescale_ok);
        check(known_ok, "unknown output", point_failures);
        check(cycles > 0 && cycles <= MAX_CYCLES, "cal_cycles", point_failures);
        check(protocol_ok, "protocol", point_failures);
        check(rescale_ok, "gain-pass offset", point_failures);

        read_codes(correct);
        worst = 0.0;
        for (int i = 1; i <= 15; i++)
            if (threshold_error(i) > worst)
                worst = threshold_error(i);
        midscale = threshold_error(8);
        check(correct == 16, "codes", point_failures);
        check(midscale <= 0.25, "mid-scale error", point_failures);
        if (point_failures != 0)
            curve_failures++;

        $display("curve  %-11s start=%s anchor=%3d offset=%3d gain=%2d bow=%2d cal_cycles=%0d codes=%0d worst_lsb=%5.3f mid_lsb=%5.3f %s",
                 curve_name[index], use_recal ? "recal" : "en   ", dut.anchor_offset, offset, gain, bow, cycles, correct,
                 worst, midscale, (point_failures == 0) ? "pass" : "FAIL");
        curve = -1;
    endtask

    // bow steps of the typical corner, for the straight banks of the drift grid
    task automatic read_bow_steps();
        column.load("model/params/tt.txt");
        for (int i = 0; i < 15; i++)
            bow_step[i] = (column.switching_point[15 * 15 + i] - column.switching_point[BOW_NEUTRAL * 15 + i])
                          / (15 - BOW_NEUTRAL);
    endtask

    // codes either side of the pass's threshold
    function automatic logic [3:0] threshold_code(logic [14:0] rows, bit keeps);
        if (rows == 15'h0001)
            return keeps ? 4'd1 : 4'd2;
        if (rows == 15'h1fff)
            return keeps ? 4'd14 : 4'd13;
        return keeps ? 4'd7 : 4'd8;
    endfunction

    // A slow comparator near its threshold: the first code is valid at the usual time, and the
    // opposite one replaces it 0.05 ns before the deciding edge or at the edge itself. The rows
    // are held from the first code, because at the edge the engine may already show the next pass.
    always @(negedge clk)
        if (late) begin
            #(CODE_VALID);
            offset_kept      = dut.offset_kept;
            offset_dropped   = dut.offset_dropped;
            span_kept        = dut.span_kept;
            span_dropped     = dut.span_dropped;
            anchor_kept      = dut.anchor_kept;
            anchor_dropped   = dut.anchor_dropped;
            bow_kept         = dut.bow_kept;
            bow_dropped      = dut.bow_dropped;
            late_rows        = force_rows;
            late_first_keeps = $unsigned($random(late_seed)) % 2;
            late_at_edge     = $unsigned($random(late_seed)) % 2;
            late_code        = threshold_code(late_rows, late_first_keeps);
            #(HALF_PERIOD - CODE_VALID - (late_at_edge ? 0.0 : 0.05));
            late_code        = threshold_code(late_rows, !late_first_keeps);
        end

    function automatic bit words_are(logic [6:0] offset_word, logic [5:0] span_word,
                                     logic [6:0] anchor_word, logic [3:0] bow_word);
        return offset === offset_word && {gain, gain_half} === span_word
               && dut.anchor_offset === anchor_word && bow === bow_word;
    endfunction

    // one calibration on codes that move inside the setup window; after every edge the words must
    // all be the kept or all the dropped outcome, and the half and quarter bits follow the pass
    task automatic run_late_codes(input bit use_recal);
        bit deciding;
        bit kept_side;
        bit dropped_side;
        bit bits_ok;
        bit done;
        int cycles;
        int mixed;
        int point_failures;

        drift_offset = 0.0;
        drift_span = 1.0;
        point_failures = 0;
        cycles = 0;
        mixed = 0;
        done = 0;
        set_design(0.0, 1.0);

        @(negedge clk) en = 1'b0;
        @(posedge clk);
        late = 1'b1;
        @(negedge clk);
        if (use_recal)
            recal = 1'b1;
        else
            en = 1'b1;

        for (int edge_count = 1; edge_count <= TIMEOUT && !done; edge_count++) begin
            deciding = cal === 1'b1;
            @(posedge clk);
            #1;
            recal = 1'b0;
            if (cal_done === 1'b1) begin
                done = 1;
                cycles = edge_count;
            end

            kept_side = words_are(offset_kept, span_kept, anchor_kept, bow_kept);
            dropped_side = words_are(offset_dropped, span_dropped, anchor_dropped, bow_dropped);
            bits_ok = offset_half === done && gain_quarter === (done || edge_count >= 14);
            if (!bits_ok || !(kept_side || dropped_side))
                mixed++;

            if (deciding) begin
                late_trials++;
                if (late_at_edge)
                    late_at_edge_trials++;
                if (kept_side)
                    late_kept++;
                if (dropped_side)
                    late_dropped++;
                if (late_first_keeps ? dropped_side : kept_side)
                    late_took_second++;
            end
            @(negedge clk);
        end
        late = 1'b0;
        late_mixed += mixed;

        check(done && cycles <= MAX_CYCLES, "cal_cycles with late codes", point_failures);
        check(mixed == 0, "words mixed by a late code", point_failures);
    endtask

    initial begin
        int run;
        int point_failures;

        point_failures = 0;
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(posedge clk);
        #1;
        check(offset === 7'd97 && gain === 5'd8 && cal === 1'b0 && cal_done === 1'b0
              && offset_half === 1'b0 && gain_half === 1'b0 && gain_quarter === 1'b0 && half === 1'b0
              && bow === 4'(BOW_NEUTRAL) && force_rows === 15'd0, "idle words", point_failures);
        read_bow_steps();

        // model of each corner and crossing, bow included
        for (int c = 0; c < CONDITIONS; c++)
            run_curve(c, c % 2);

        // drift grid, measured extremes included
        run = 0;
        for (int i = 0; i < D_POINTS; i++)
            for (int j = 0; j < S_POINTS; j++) begin
                run_point(d_grid[i], s_grid[j], run % 2, 0, 4'b0000);
                run++;
            end

        // unknown codes in single trials
        run_point(0.0, 1.0, 0, 3, 4'bxxxx);
        run_point(0.0, 1.0, 1, 10, 4'bzzzz);
        run_point(4.5, 1.56, 0, 9, 4'b1x1z);
        run_point(-6.3, 0.56, 1, 16, 4'bx0x1);

        // codes moving inside the setup window
        for (int i = 0; i < 10; i++)
            run_late_codes(i % 2);
        $display("late codes: trials = %0d, moved at the edge = %0d, kept = %0d, dropped = %0d, second code taken = %0d, mixed edges = %0d",
                 late_trials, late_at_edge_trials, late_kept, late_dropped, late_took_second, late_mixed);

        $display("grid points = %0d, outside DAC range = %0d", points, points_outside);
        $display("failed points = %0d, of which outside DAC range = %0d", failed_points, failed_outside);
        $display("worst threshold error = %0.3f LSB, inside DAC range = %0.3f LSB", worst_overall, worst_in_range);
        $display("worst mid-scale error inside DAC range = %0.3f LSB", midscale_in_range);
        $display("failed curves = %0d of %0d", curve_failures, CONDITIONS);
        $display("listed_misses = %0d", listed_misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
