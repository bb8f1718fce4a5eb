// Icarus testbench of the real-number model: code sweeps, LED full scale and a timing check.
`timescale 1ns / 1ps
module kohl_sink_model_tb;
    localparam real PERIOD_NS = 100.0;
    localparam real SETTLE_TAUS = 40.0;   // leaves exp(-40) of a step, below rounding

    // BENCH LED
    // The 1 Gohm leakage across the junction is left out (2 nA at 2 V).
    localparam real LED_SUPPLY = 4.0;     // V
    localparam real LED_SERIES = 10.0;    // ohm
    localparam real LED_IS = 1.68e-17;    // A at TNOM
    localparam real LED_N = 2.0;
    localparam real LED_EG = 1.11;        // eV
    localparam real LED_XTI = 3.0;
    localparam real KELVIN = 273.15;
    localparam real TNOM = 27.0 + KELVIN;
    // ngspice's own constants, which differ from CODATA 2018 by 0.6 uV on the cathode
    localparam real BOLTZMANN = 1.38064852e-23;
    localparam real CHARGE = 1.6021766208e-19;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] code = '0;
    logic       range_pin = 1'b0;
    real        v_iout = 0.0;
    real        i_iout;

    kohl_sink_model dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (code),
        .range_in (range_pin),
        .v_iout   (v_iout),
        .i_iout   (i_iout)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    string out_dir;
    real   temperature;                   // C
    real   settle_ns;
    real   sweep_low [64];
    real   sweep_high [64];
    int    timing_errors = 0;

    // PINS
    // The code and range are set in the low phase, taken on the rising edge and applied
    // on the falling edge at which the task returns.
    task automatic load(input int value, input logic high);
        @(negedge clk);
        #(PERIOD_NS / 4);
        code = value;
        range_pin = high;
        @(negedge clk);
    endtask

    task automatic model_current(input real volts, output real amps);
        v_iout = volts;
        #0.001;
        amps = i_iout;
    endtask

    // CODE SWEEPS
    task automatic sweep(input logic high, input string name);
        int file;

        file = $fopen({out_dir, "/", name}, "w");
        if (file == 0)
            $fatal(1, "kohl_sink_model_tb: cannot write %s/%s", out_dir, name);
        v_iout = dut.v_ref;
        for (int value = 0; value < 64; value++) begin
            load(value, high);
            #(settle_ns);
            if (high)
                sweep_high[value] = i_iout;
            else
                sweep_low[value] = i_iout;
            $fdisplay(file, "%.10e %.10e", real'(value), i_iout);
        end
        $fclose(file);
    endtask

    // LED LOAD LINE
    // ngspice's diode saturation current at the corner temperature (TLEV 0).
    function automatic real thermal_voltage();
        return BOLTZMANN * (temperature + KELVIN) / CHARGE;
    endfunction

    function automatic real saturation_current();
        real ratio = (temperature + KELVIN) / TNOM;

        return LED_IS * $exp((ratio - 1.0) * LED_EG / (LED_N * thermal_voltage())
                             + LED_XTI / LED_N * $ln(ratio));
    endfunction

    function automatic real led_voltage(input real amps);
        return LED_SUPPLY - LED_SERIES * amps
               - LED_N * thermal_voltage() * $ln(1.0 + amps / saturation_current());
    endfunction

    // Bisection on the LED current i: i - i_model(v_led(i)) rises with i for a
    // non-negative output conductance, from below zero at i = 0 to at least zero at
    // i_model(4.0 V).
    task automatic led_full_scale(input logic high, output real amps, output real volts);
        real lower = 0.0;
        real upper;
        real middle;
        real sink;

        load(63, high);
        #(settle_ns);
        model_current(LED_SUPPLY, upper);
        if (upper <= 0.0)
            $fatal(1, "kohl_sink_model_tb: no model current at %.1f V", LED_SUPPLY);
        model_current(led_voltage(upper), sink);
        if (sink > upper * (1.0 + 1e-12))
            $fatal(1, "kohl_sink_model_tb: the LED load line has no crossing below %g A", upper);

        while (upper - lower > 1e-11 * upper) begin
            middle = 0.5 * (lower + upper);
            model_current(led_voltage(middle), sink);
            if (sink > middle)
                lower = middle;
            else
                upper = middle;
        end
        amps = 0.5 * (lower + upper);
        volts = led_voltage(amps);
        v_iout = dut.v_ref;
    endtask

    // TIMING CHECK
    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            timing_errors++;
            $display("timing error at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic logic [62:0] thermometer(input int value);
        return (63'd1 << value) - 63'd1;
    endfunction

    function automatic bit near(input real value, input real target);
        return value - target <= 1e-9 * sweep_high[63] && target - value <= 1e-9 * sweep_high[63];
    endfunction

    task automatic check_timing();
        real previous;

        // code and range held until CLK falls
        load(20, 1'b0);
        #(settle_ns);
        previous = i_iout;
        @(negedge clk);
        #(PERIOD_NS / 4);
        code = 40;
        range_pin = 1'b1;
        @(posedge clk);
        #1;
        expect_true(dut.therm == thermometer(40) && dut.range_q === 1'b1, "code 40 high not taken on CLK rising");
        expect_true(dut.therm_applied == thermometer(20) && dut.range_applied === 1'b0, "code 40 high applied before CLK falling");
        expect_true(near(i_iout, previous), "current moved before CLK falling");
        @(negedge clk);
        #0.001;
        expect_true(dut.therm_applied == thermometer(40) && dut.range_applied === 1'b1, "code 40 high not applied on CLK falling");
        #(settle_ns);
        expect_true(near(i_iout, sweep_high[40]), "settled current is not code 40 of the high range");

        // range alone follows range_q
        load(40, 1'b0);
        #0.001;
        expect_true(dut.range_applied === dut.range_q && dut.range_applied === 1'b0, "range did not follow range_q to low");
        #(settle_ns);
        expect_true(near(i_iout, sweep_low[40]), "settled current is not code 40 of the low range");

        // reset between edges clears at once
        load(63, 1'b1);
        #(settle_ns);
        @(posedge clk);
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        #0.001;
        expect_true(dut.therm_applied == '0 && dut.range_applied === 1'b0, "reset did not clear the applied state at once");
        expect_true(dut.therm == '0 && dut.range_q === 1'b0, "reset did not clear the code register");
        #(settle_ns);
        expect_true(near(i_iout, 0.0), "current did not settle to zero in reset");
        @(negedge clk);
        #(PERIOD_NS / 4);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        expect_true(dut.therm_applied == '0 && dut.range_applied === 1'b0, "code 63 high applied before CLK falling after reset");
        @(negedge clk);
        #0.001;
        expect_true(dut.therm_applied == thermometer(63) && dut.range_applied === 1'b1, "code 63 high not applied on CLK falling after reset");
    endtask

    // RUN
    initial begin
        string temperature_text;
        real   low_amps, low_volts, high_amps, high_volts;

        if (!$value$plusargs("out=%s", out_dir))
            $fatal(1, "kohl_sink_model_tb: no +out=DIR");
        if (!$value$plusargs("temp=%s", temperature_text) || !dut.is_number(temperature_text))
            $fatal(1, "kohl_sink_model_tb: no +temp=CELSIUS as a number");
        void'($sscanf(temperature_text, "%f", temperature));
        if (temperature + KELVIN <= 0.0)
            $fatal(1, "kohl_sink_model_tb: temperature %g C is below absolute zero", temperature);

        wait (dut.loaded);
        settle_ns = SETTLE_TAUS * dut.tau * 1e9;
        v_iout = dut.v_ref;
        #(2.25 * PERIOD_NS);            // released in the low phase, clear of the edges
        rst_n = 1'b1;

        sweep(1'b0, "sweep_low.txt");
        sweep(1'b1, "sweep_high.txt");

        led_full_scale(1'b0, low_amps, low_volts);
        led_full_scale(1'b1, high_amps, high_volts);
        $display("fs_low_led_ma = %.9f", low_amps * 1e3);
        $display("fs_high_led_ma = %.9f", high_amps * 1e3);
        $display("v_low_led = %.9f", low_volts);
        $display("v_high_led = %.9f", high_volts);

        check_timing();
        $display("model_timing_errors = %0d", timing_errors);
        if (timing_errors != 0)
            $fatal(1, "kohl_sink_model_tb: %0d timing errors", timing_errors);
        $finish;
    end
endmodule
