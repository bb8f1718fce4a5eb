// Real-number model of the kohl-sink DAC around code_logic, for simulation only.
// It leaves out glitches and charge injection, the dip of a range change, power-up, and any
// supply or temperature dependence beyond its per-corner parameters. Code 0 sinks no current.
`timescale 1ns / 1ps
module kohl_sink_model #(
    parameter string PARAMS = "",         // parameter file, replaced by +params=FILE
    parameter real   UPDATE_NS = 1.0      // refresh step of i_iout
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] code,
    input  logic       range_in,
    input  real        v_iout,            // V
    output real        i_iout             // A, into IOUT
);
    localparam int UNITS = 63;

    // LOGIC
    logic [62:0] therm;
    logic        range_q;

    code_logic logic_block (
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (code),
        .range_in (range_in),
        .therm    (therm),
        .range_q  (range_q)
    );

    // DRIVER REGISTERS
    logic [62:0] therm_applied = '0;
    logic        range_applied = 1'b0;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm_applied <= '0;
            range_applied <= 1'b0;
        end else begin
            therm_applied <= therm;
            range_applied <= range_q;
        end
    end

    // PARAMETERS
    real v_ref;
    real fs_low, fs_high;
    real gout_low, gout_high;
    real tau;
    real unit_low [UNITS];
    real unit_high [UNITS];
    real sum_low, sum_high;               // all 63 units of each range
    bit  loaded = 0;

    // Only plain decimal numbers pass, as in the measurement scripts.
    function automatic bit is_number(input string text);
        int  position = 0;
        int  digits = 0;

        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;

        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    task automatic read_parameters(input string path);
        int    file;
        int    line_number = 0;
        int    fields;
        int    index;
        string line, name, value_text, extra;
        real   value;
        int    known;
        string names [$];
        bit    seen [$];

        names = '{"v_ref", "fs_low", "fs_high", "gout_low", "gout_high", "tau"};
        for (int unit = 0; unit < UNITS; unit++) begin
            names.push_back($sformatf("unit_low_%0d", unit));
            names.push_back($sformatf("unit_high_%0d", unit));
        end
        foreach (names[entry])
            seen.push_back(0);

        if (path == "")
            $fatal(1, "kohl_sink_model: no parameter file (PARAMS or +params=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kohl_sink_model: cannot open parameter file %s", path);

        while ($fgets(line, file) != 0) begin
            line_number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            name = "";
            value_text = "";
            extra = "";
            fields = $sscanf(line, "%s %s %s", name, value_text, extra);
            if (fields <= 0 || name[0] == "#")
                continue;
            if (fields != 2 || !is_number(value_text))
                $fatal(1, "kohl_sink_model: %s line %0d is not a name and a number: %s",
                       path, line_number, line);
            void'($sscanf(value_text, "%f", value));
            if (value - value != 0.0)     // an exponent out of range reads as inf
                $fatal(1, "kohl_sink_model: %s line %0d holds no finite value: %s",
                       path, line_number, line);

            known = -1;
            foreach (names[entry])
                if (names[entry] == name)
                    known = entry;
            if (known < 0)
                $fatal(1, "kohl_sink_model: %s line %0d names unknown parameter %s",
                       path, line_number, name);
            if (seen[known])
                $fatal(1, "kohl_sink_model: %s line %0d gives %s a second time",
                       path, line_number, name);
            seen[known] = 1;

            // Icarus compares strings wrongly in a case statement, so this is an if chain.
            if (name == "v_ref")
                v_ref = value;
            else if (name == "fs_low")
                fs_low = value;
            else if (name == "fs_high")
                fs_high = value;
            else if (name == "gout_low")
                gout_low = value;
            else if (name == "gout_high")
                gout_high = value;
            else if (name == "tau")
                tau = value;
            else if ($sscanf(name, "unit_low_%d", index) == 1)
                unit_low[index] = value;
            else if ($sscanf(name, "unit_high_%d", index) == 1)
                unit_high[index] = value;

            // A unit may be zero or below: a dead or reversed unit is what the transistors
            // show under a fault, and the model reproduces it.
            if (name == "fs_low" || name == "fs_high" || name == "tau")
                if (value <= 0.0)
                    $fatal(1, "kohl_sink_model: %s line %0d gives %s = %g, not above zero",
                           path, line_number, name, value);
        end
        $fclose(file);

        foreach (names[entry])
            if (!seen[entry])
                $fatal(1, "kohl_sink_model: %s has no %s", path, names[entry]);

        sum_low = 0.0;
        sum_high = 0.0;
        for (int unit = 0; unit < UNITS; unit++) begin
            sum_low += unit_low[unit];
            sum_high += unit_high[unit];
        end
        if (sum_low <= 0.0 || sum_high <= 0.0)
            $fatal(1, "kohl_sink_model: %s gives unit sums of %g (low) and %g (high), not both above zero",
                   path, sum_low, sum_high);
    endtask

    string parameter_path = PARAMS;

    initial begin
        void'($value$plusargs("params=%s", parameter_path));
        read_parameters(parameter_path);
        loaded = 1;
    end

    // SETTLED STATE
    // Current at v_ref and output conductance of the applied state, each in proportion
    // to the steered sum of its range.
    function automatic real steered_fraction(input logic [62:0] steered, input logic high);
        real sum = 0.0;

        for (int unit = 0; unit < UNITS; unit++)
            if (steered[unit] === 1'b1)
                sum += high ? unit_high[unit] : unit_low[unit];
        return high ? sum / sum_high : sum / sum_low;
    endfunction

    // SETTLING
    // The current at v_ref and the conductance move together, first-order with tau, from
    // their present values when the applied state changes.
    real i_start = 0.0, i_final = 0.0;
    real g_start = 0.0, g_final = 0.0;
    real t_change = 0.0;                  // s

    function automatic real weight(input real t);
        return $exp(-(t - t_change) / tau);
    endfunction

    function automatic real i_ref_at(input real t);
        return i_final + (i_start - i_final) * weight(t);
    endfunction

    function automatic real g_at(input real t);
        return g_final + (g_start - g_final) * weight(t);
    endfunction

    function automatic real now();
        return $realtime * 1e-9;
    endfunction

    task automatic refresh();
        if (loaded)
            i_iout = i_ref_at(now()) + g_at(now()) * (v_iout - v_ref);
        else
            i_iout = 0.0;
    endtask

    always @(therm_applied or range_applied) begin
        real fraction;

        wait (loaded);
        if ($isunknown({therm_applied, range_applied}))
            $error("kohl_sink_model: unknown thermometer or range applied, taken as dumped and low");
        fraction = steered_fraction(therm_applied, range_applied === 1'b1);
        i_start = i_ref_at(now());
        g_start = g_at(now());
        t_change = now();
        i_final = fraction * (range_applied === 1'b1 ? fs_high : fs_low);
        g_final = fraction * (range_applied === 1'b1 ? gout_high : gout_low);
        refresh();
    end

    // OUTPUT
    always @(v_iout or loaded)
        refresh();

    always begin
        #(UPDATE_NS);
        refresh();
    end
endmodule
