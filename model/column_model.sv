`timescale 1ns/100ps

// Real-number model of the column. Charges and capacitances are in units of one cell (Cu), so a
// product adds exactly 1 to the line's charge. The line settles to
//
//     V = VDD (products + Q_hi + Q_half half + Q_offset(offset) + Q_gain(gain)) / C_tot(gain)
//
// and comparator k decides V > T(bow, k), its static switching point at the bow code. Each trim
// element has a capacitance to the line and, where it is driven high in evaluate, a charge.
module column_model #(
    parameter real CODE_VALID = 20.0,
    parameter real CODE_CLEAR = 2.0
) (
    input  logic        clk,
    input  logic [14:0] x,
    input  logic [14:0] weight,
    input  logic        cal,
    input  logic [14:0] force_rows,
    input  logic        half,
    input  logic [6:0]  offset,
    input  logic [4:0]  gain,
    input  logic        offset_half,
    input  logic        gain_half,
    input  logic        gain_quarter,
    input  logic [3:0]  bow,
    output logic [3:0]  code_d,
    output logic [3:0]  code_q
);

    localparam int COMPARATORS = 15;
    localparam int BOW_CODES   = 16;
    localparam int POINTS      = BOW_CODES * COMPARATORS;
    localparam int PARAMETERS  = 1 + 8 + POINTS + 7 + 2 * 5;

    // supply and bank
    real vdd;
    real switching_point [POINTS];

    // line capacitance
    real line_capacitance;
    real gain_capacitance [5];
    real gain_half_capacitance;
    real gain_quarter_capacitance;

    // charges driven high in evaluate
    real high_charge;
    real half_charge;
    real offset_charge [7];
    real offset_half_charge;
    real gain_charge [5];
    real gain_half_charge;
    real gain_quarter_charge;

    logic [COMPARATORS:1] thermometer = '0;
    logic [PARAMETERS-1:0] given = '0;

    function automatic int products();
        logic [14:0] rows;
        rows = cal ? force_rows : x & weight;
        return $countones(rows);
    endfunction

    function automatic real total_capacitance();
        real capacitance;
        capacitance = line_capacitance + gain_half_capacitance * gain_half
                      + gain_quarter_capacitance * gain_quarter;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            capacitance += gain_capacitance[bit_index] * gain[bit_index];
        return capacitance;
    endfunction

    // charge on the line apart from the products
    function automatic real trim_charge();
        real charge;
        charge = high_charge + half_charge * half + offset_half_charge * offset_half
                 + gain_half_charge * gain_half + gain_quarter_charge * gain_quarter;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            charge += offset_charge[bit_index] * offset[bit_index];
        for (int bit_index = 0; bit_index < 5; bit_index++)
            charge += gain_charge[bit_index] * gain[bit_index];
        return charge;
    endfunction

    function automatic real line_level(real units);
        return vdd * (units + trim_charge()) / total_capacitance();
    endfunction

    function automatic real threshold(int index);
        return switching_point[bow * COMPARATORS + index - 1];
    endfunction

    // input-referred transition k: the products, in LSB, that put the line on T(k)
    function automatic real transition(int index);
        return threshold(index) * total_capacitance() / vdd - trim_charge();
    endfunction

    // transition k against its ideal place, half an LSB below count k
    function automatic real placement_error(int index);
        real error;
        error = transition(index) - (index - 0.5);
        return (error < 0.0) ? -error : error;
    endfunction

    // bank: decided in evaluate, cleared by the precharge after the reset edge
    always @(negedge clk) begin
        logic [COMPARATORS:1] decided;
        real level;
        level = line_level(products());
        for (int index = 1; index <= COMPARATORS; index++)
            decided[index] = level > threshold(index);
        thermometer <= #(CODE_VALID) decided;
    end

    always @(posedge clk)
        thermometer <= #(CODE_CLEAR) '0;

    // multiplexer encoder: each bit selects between the taps that the bits above it leave
    assign code_d[3] = thermometer[8];
    assign code_d[2] = code_d[3] ? thermometer[12] : thermometer[4];
    assign code_d[1] = thermometer[{code_d[3:2], 2'b10}];
    assign code_d[0] = thermometer[{code_d[3:1], 1'b1}];

    always @(posedge clk)
        code_q <= code_d;

    // parameters from a file of 'name value' lines, every one given exactly once
    task automatic load(input string path);
        int    file;
        int    slot;
        real   value;
        string line;
        string name;
        string rest;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: cannot open %s", path);
        given = '0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
                $fatal(1, "column_model: unreadable line in %s: %s", path, line);
            slot = assign_parameter(name, value);
            if (slot < 0)
                $fatal(1, "column_model: unknown parameter %s", name);
            if (given[slot])
                $fatal(1, "column_model: parameter %s given twice", name);
            given[slot] = 1'b1;
        end
        $fclose(file);
        if (given !== '1)
            $fatal(1, "column_model: a parameter is missing in %s", path);
    endtask

    // slot of a named parameter, or -1
    function automatic int assign_parameter(string name, real value);
        int    code;
        int    index;
        string part;
        if (name == "vdd") begin
            vdd = value;
            return 0;
        end
        if (name == "line_capacitance") begin
            line_capacitance = value;
            return 1;
        end
        if (name == "gain_half_capacitance") begin
            gain_half_capacitance = value;
            return 2;
        end
        if (name == "gain_quarter_capacitance") begin
            gain_quarter_capacitance = value;
            return 3;
        end
        if (name == "high_charge") begin
            high_charge = value;
            return 4;
        end
        if (name == "half_charge") begin
            half_charge = value;
            return 5;
        end
        if (name == "offset_half_charge") begin
            offset_half_charge = value;
            return 6;
        end
        if (name == "gain_half_charge") begin
            gain_half_charge = value;
            return 7;
        end
        if (name == "gain_quarter_charge") begin
            gain_quarter_charge = value;
            return 8;
        end
        // switching_point_CODE_INDEX
        if (name.len() > 16 && name.substr(0, 15) == "switching_point_") begin
            code = -1;
            index = -1;
            for (int position = 16; position < name.len() - 1; position++)
                if (name[position] == "_") begin
                    part = name.substr(16, position - 1);
                    code = part.atoi();
                    part = name.substr(position + 1, name.len() - 1);
                    index = part.atoi();
                end
            if (code < 0 || code >= BOW_CODES || index < 1 || index > COMPARATORS
                || name != $sformatf("switching_point_%0d_%0d", code, index))
                return -1;
            switching_point[code * COMPARATORS + index - 1] = value;
            return 9 + code * COMPARATORS + index - 1;
        end
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (name == $sformatf("offset_charge_%0d", bit_index)) begin
                offset_charge[bit_index] = value;
                return 9 + POINTS + bit_index;
            end
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (name == $sformatf("gain_capacitance_%0d", bit_index)) begin
                gain_capacitance[bit_index] = value;
                return 16 + POINTS + bit_index;
            end
            if (name == $sformatf("gain_charge_%0d", bit_index)) begin
                gain_charge[bit_index] = value;
                return 21 + POINTS + bit_index;
            end
        end
        return -1;
    endfunction

endmodule
