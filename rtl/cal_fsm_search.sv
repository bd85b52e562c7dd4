`timescale 1ns/100ps

module cal_fsm_search;

    localparam real HALF_PERIOD = 25.0;
    localparam real CODE_VALID  = 20.0;
    localparam real CODE_CLEAR  = 2.0;
    localparam int  TIMEOUT     = 40;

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

    real threshold [15];
    real vdd;
    real base_capacitance;
    real gain_capacitance [5];
    real gain_half_capacitance;
    real gain_quarter_capacitance;
    real half_unit;
    real base_charge;
    real offset_charge [7];
    real offset_half_charge;
    real gain_charge [5];
    real gain_half_charge;
    real gain_quarter_charge;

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

    always #(HALF_PERIOD) clk = ~clk;

    // line level in volts, charge and capacitance in row units
    function automatic real line_level();
        real charge;
        real capacitance;
        charge = $countones(force_rows) + half_unit * half + base_charge
                 + offset_half_charge * offset_half + gain_half_charge * gain_half
                 + gain_quarter_charge * gain_quarter;
        capacitance = base_capacitance + gain_half_capacitance * gain_half
                      + gain_quarter_capacitance * gain_quarter;
        for (int index = 0; index < 7; index++)
            charge += offset_charge[index] * offset[index];
        for (int index = 0; index < 5; index++) begin
            charge += gain_charge[index] * gain[index];
            capacitance += gain_capacitance[index] * gain[index];
        end
        return vdd * charge / capacitance;
    endfunction

    function automatic logic [3:0] quantize(real level);
        int count;
        count = 0;
        for (int i = 0; i < 15; i++)
            if (level > threshold[i])
                count++;
        return 4'(count);
    endfunction

    // clocked column: decided in evaluate, sampled on the rising edge, cleared in reset
    always @(posedge clk)
        code_d <= #(CODE_CLEAR) 4'd0;

    always @(negedge clk)
        code_d <= #(CODE_VALID) quantize(line_level());

    task automatic fail(input string message);
        $display("error: %s", message);
        $fatal(1);
    endtask

    task automatic read_thresholds(input string path);
        int    file;
        int    count;
        real   value;
        string line;
        string rest;
        file = $fopen(path, "r");
        if (file == 0)
            fail({"cannot open ", path});
        count = 0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%f %s", value, rest) != 1 || count >= 15)
                fail({"unreadable threshold line in ", path});
            threshold[count] = value;
            count++;
        end
        $fclose(file);
        if (count != 15)
            fail({"15 thresholds needed in ", path});
    endtask

    // slot of a named constant, or -1
    function automatic int assign_constant(string name, real value);
        assign_constant = -1;
        if (name == "vdd") begin
            vdd = value;
            assign_constant = 0;
        end else if (name == "base_capacitance") begin
            base_capacitance = value;
            assign_constant = 1;
        end else if (name == "gain_half_capacitance") begin
            gain_half_capacitance = value;
            assign_constant = 2;
        end else if (name == "gain_quarter_capacitance") begin
            gain_quarter_capacitance = value;
            assign_constant = 3;
        end else if (name == "half_unit") begin
            half_unit = value;
            assign_constant = 4;
        end else if (name == "base_charge") begin
            base_charge = value;
            assign_constant = 5;
        end else if (name == "offset_half_charge") begin
            offset_half_charge = value;
            assign_constant = 6;
        end else if (name == "gain_half_charge") begin
            gain_half_charge = value;
            assign_constant = 7;
        end else if (name == "gain_quarter_charge") begin
            gain_quarter_charge = value;
            assign_constant = 8;
        end
        for (int index = 0; index < 7; index++)
            if (name == $sformatf("offset_charge_%0d", index)) begin
                offset_charge[index] = value;
                assign_constant = 9 + index;
            end
        for (int index = 0; index < 5; index++) begin
            if (name == $sformatf("gain_charge_%0d", index)) begin
                gain_charge[index] = value;
                assign_constant = 16 + index;
            end
            if (name == $sformatf("gain_capacitance_%0d", index)) begin
                gain_capacitance[index] = value;
                assign_constant = 21 + index;
            end
        end
    endfunction

    task automatic read_line(input string path);
        int          file;
        int          slot;
        real         value;
        string       line;
        string       name;
        string       rest;
        logic [25:0] given;
        file = $fopen(path, "r");
        if (file == 0)
            fail({"cannot open ", path});
        given = '0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
                fail({"unreadable line constant in ", path});
            slot = assign_constant(name, value);
            if (slot < 0)
                fail({"unknown line constant ", name});
            if (given[slot])
                fail({"line constant given twice: ", name});
            given[slot] = 1'b1;
        end
        $fclose(file);
        if (given !== '1)
            fail({"a line constant is missing in ", path});
    endtask

    initial begin
        string thresholds_path;
        string line_path;
        string trims_path;
        int    file;
        int    cycles;

        if (!$value$plusargs("thresholds=%s", thresholds_path) || !$value$plusargs("line=%s", line_path)
            || !$value$plusargs("trims=%s", trims_path))
            fail("needs +thresholds, +line and +trims");
        read_thresholds(thresholds_path);
        read_line(line_path);

        // reset pulsed, since an initial low is no edge, then released and en raised within the
        // first reset half-period, as in the column bench
        #1 rst_n = 1'b0;
        #9 rst_n = 1'b1;
        #2 en = 1'b1;

        cycles = 0;
        while (cal_done !== 1'b1) begin
            @(posedge clk);
            #1;
            cycles++;
            // Icarus 13 reads known bits as unknown in $isunknown of a concatenation, so an x or
            // z is looked for by reduction instead
            if ((^{cal, force_rows, half, offset, gain, offset_half, gain_half, gain_quarter, bow, cal_done}) === 1'bx)
                fail("engine output unknown");
            if (cycles > TIMEOUT)
                fail("no cal_done");
        end

        file = $fopen(trims_path, "w");
        if (file == 0)
            fail({"cannot write ", trims_path});
        $fdisplay(file, "offset %0d", offset);
        $fdisplay(file, "gain %0d", gain);
        $fdisplay(file, "offset_half %0d", offset_half);
        $fdisplay(file, "gain_half %0d", gain_half);
        $fdisplay(file, "gain_quarter %0d", gain_quarter);
        $fdisplay(file, "bow %0d", bow);
        $fdisplay(file, "cal_cycles %0d", cycles);
        $fclose(file);
        $finish(0);
    end

endmodule
