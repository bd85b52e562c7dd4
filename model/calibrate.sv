`timescale 1ns/100ps

// cal_fsm calibrating the column model, then every count converted at the trims it chose
module calibrate;

    localparam real HALF_PERIOD = 25.0;
    localparam int  TIMEOUT     = 40;

    logic        clk = 1'b1;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        recal = 1'b0;
    logic [14:0] x = '0;
    logic [14:0] weight = '1;
    logic [3:0]  code_d;
    logic [3:0]  code_q;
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

    column_model column (.*);

    cal_fsm engine (.*);

    always #(HALF_PERIOD) clk = ~clk;

    function automatic int open_output(string plusarg);
        string path;
        int    file;
        if (!$value$plusargs({plusarg, "=%s"}, path))
            $fatal(1, "calibrate: needs +%s", plusarg);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "calibrate: cannot write %s", path);
        return file;
    endfunction

    task automatic run_calibration(output int cycles);
        cycles = 0;
        while (cal_done !== 1'b1 || cycles == 0) begin
            @(posedge clk);
            #1;
            cycles++;
            recal = 1'b0;
            // Icarus 13 reads known bits as unknown in $isunknown of a concatenation, so an x or
            // z is looked for by reduction instead
            if ((^{cal, force_rows, half, offset, gain, offset_half, gain_half, gain_quarter, bow, cal_done}) === 1'bx)
                $fatal(1, "calibrate: engine output unknown");
            if (cycles > TIMEOUT)
                $fatal(1, "calibrate: no cal_done");
        end
    endtask

    // each count set in reset, decided in evaluate and registered on the next reset edge
    task automatic convert_counts(output int correct);
        correct = 0;
        for (int count = 0; count <= 15; count++) begin
            x = 15'((1 << count) - 1);
            @(posedge clk);
            #1;
            if (code_q === 4'(count))
                correct++;
        end
        x = '0;
    endtask

    // random products and weights from a fixed linear congruential sequence
    task automatic convert_random(input int cycles, input int seed, output int errors);
        int unsigned state;
        errors = 0;
        state = seed;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            state = state * 32'd1103515245 + 32'd12345;
            x = state[30:16];
            state = state * 32'd1103515245 + 32'd12345;
            weight = state[30:16];
            @(posedge clk);
            #1;
            if (code_q !== 4'($countones(x & weight)))
                errors++;
        end
        x = '0;
        weight = '1;
    endtask

    initial begin
        string model_path;
        string steps_path;
        string step_path;
        int    trims_file;
        int    levels_file;
        int    steps_file;
        int    cycles;
        int    correct;
        int    random_cycles;
        int    errors;

        if (!$value$plusargs("model=%s", model_path))
            $fatal(1, "calibrate: needs +model");
        column.load(model_path);
        trims_file = open_output("trims");
        levels_file = open_output("transitions");

        // reset pulsed, since an initial low is no edge, then released and en raised within the
        // first reset half-period, as in the column bench
        #1 rst_n = 1'b0;
        #9 rst_n = 1'b1;
        #2 en = 1'b1;
        run_calibration(cycles);

        $fdisplay(trims_file, "offset %0d", offset);
        $fdisplay(trims_file, "gain %0d", gain);
        $fdisplay(trims_file, "offset_half %0d", offset_half);
        $fdisplay(trims_file, "gain_half %0d", gain_half);
        $fdisplay(trims_file, "gain_quarter %0d", gain_quarter);
        $fdisplay(trims_file, "bow %0d", bow);
        $fdisplay(trims_file, "cal_cycles %0d", cycles);
        $fclose(trims_file);

        for (int index = 1; index <= 15; index++)
            $fdisplay(levels_file, "transition_%0d %.9g", index, column.transition(index));
        $fclose(levels_file);

        convert_counts(correct);
        $display("codes_correct = %0d", correct);

        if ($value$plusargs("random=%d", random_cycles)) begin
            convert_random(random_cycles, 1, errors);
            $display("random_cycles = %0d", random_cycles);
            $display("random_errors = %0d", errors);
        end

        // a list of model files, one a step: codes before and after a recal at each
        if ($value$plusargs("steps=%s", steps_path)) begin
            steps_file = $fopen(steps_path, "r");
            if (steps_file == 0)
                $fatal(1, "calibrate: cannot open %s", steps_path);
            while ($fscanf(steps_file, "%s", step_path) == 1) begin
                column.load(step_path);
                convert_counts(correct);
                @(negedge clk) recal = 1'b1;
                run_calibration(cycles);
                $display("step %s codes_before = %0d", step_path, correct);
                convert_counts(correct);
                $display("step %s codes_after = %0d offset = %0d gain = %0d bow = %0d cal_cycles = %0d worst_lsb = %.3f",
                         step_path, correct, offset, gain, bow, cycles, worst_error());
            end
            $fclose(steps_file);
        end
        $finish(0);
    end

    function automatic real worst_error();
        real worst;
        worst = 0.0;
        for (int index = 1; index <= 15; index++)
            if (column.placement_error(index) > worst)
                worst = column.placement_error(index);
        return worst;
    endfunction

endmodule
