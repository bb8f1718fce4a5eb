// Self-checking testbench of code_logic, driven through the pins of the real-number model.
`timescale 1ns / 1ps
module logic_tb;
    localparam real HALF_NS = 25.0;           // CLK at 20 MHz
    localparam real TOLERANCE_LSB = 0.01;     // of the low range
    localparam int  RANDOM_LOADS = 2500;
    localparam int  REPORTED = 20;            // failures printed in full

    logic       clk = 1'b0;
    logic       rst_n;                  // unknown until power-up asserts it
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

    integer seed = 1;
    int     failures = 0;
    int     checks = 0;
    int     loads = 0;
    real    lsb_low, lsb_high;

    // EXPECTED STATE
    // What the register holds after CLK rising and what the switches hold after CLK
    // falling, kept from the pin sequence alone.
    int captured_code = 0;
    bit captured_high = 0;
    int applied_code = 0;
    bit applied_high = 0;

    // CHECK
    // Runs where the model has settled: tau is 0.5 ns in the bench's parameters and every
    // check comes at least 20 ns after the last change.
    task automatic check(input string what);
        real   expected = applied_code * (applied_high ? lsb_high : lsb_low);
        string range_name = applied_high ? "high" : "low";
        bit    pass;

        checks++;
        pass = i_iout - expected <= TOLERANCE_LSB * lsb_low
               && expected - i_iout <= TOLERANCE_LSB * lsb_low
               && !$isunknown({dut.therm, dut.range_q});
        if (!pass) begin
            failures++;
            if (failures <= REPORTED)
                $display("failure at %0.1f ns, %s: %.4f uA, expected code %0d of the %s range (%.4f uA)",
                         $realtime, what, i_iout * 1e6, applied_code, range_name, expected * 1e6);
        end
    endtask

    // CLOCK EDGES
    task automatic rise();
        clk = 1'b1;
        if (rst_n) begin
            captured_code = code;
            captured_high = range_pin;
        end
    endtask

    task automatic fall();
        clk = 1'b0;
        if (rst_n) begin
            applied_code = captured_code;
            applied_high = captured_high;
        end
    endtask

    // The host launches its next code just after CLK rising, so new pins 2 ns after the
    // edge must wait for the next one.
    task automatic scramble();
        code = $random(seed);
        range_pin = $random(seed);
    endtask

    // LOAD
    // Enters and leaves with CLK low, 1 ns before the rising edge is due, so back-to-back
    // loads run at 20 MHz. park_high_ns holds CLK high before it falls.
    task automatic load(input int value, input bit high, input real park_high_ns = 0.0);
        code = value;
        range_pin = high;
        #1;
        rise();
        loads++;
        #2;
        scramble();
        #(HALF_NS - 3.0);
        check("code applied before CLK falling");
        while (park_high_ns > 0.0) begin
            #(HALF_NS);
            scramble();
            check("code applied while CLK is parked high");
            park_high_ns -= HALF_NS;
        end
        #1;
        fall();
        #(HALF_NS - 2.0);
        check("code not applied on CLK falling");
        #1;
    endtask

    task automatic park_low(input real wait_ns);
        while (wait_ns > 0.0) begin
            scramble();
            #(HALF_NS);
            check("pins taken while CLK is parked low");
            wait_ns -= HALF_NS;
        end
    endtask

    // RESET
    // RST_N must clear the switches at once, without a clock, and no edge in reset may load.
    task automatic reset_parked_low(input int pulses);
        rst_n = 1'b0;
        captured_code = 0;
        captured_high = 0;
        applied_code = 0;
        applied_high = 0;
        #20;
        check("reset with CLK parked low did not clear the output");
        for (int pulse = 0; pulse < pulses; pulse++) begin
            scramble();
            #(HALF_NS);
            rise();
            #(HALF_NS);
            fall();
            #20;
            check("clock edge loaded a code in reset");
        end
        rst_n = 1'b1;
        #(HALF_NS);
        check("output moved on reset release");
        #(HALF_NS - 1.0);
    endtask

    task automatic reset_parked_high(input int value, input bit high);
        code = value;
        range_pin = high;
        #1;
        rise();
        #2;
        scramble();
        #10;
        rst_n = 1'b0;
        captured_code = 0;
        captured_high = 0;
        applied_code = 0;
        applied_high = 0;
        #20;
        check("reset with CLK parked high did not clear the output");
        #(HALF_NS);
        rst_n = 1'b1;
        #(HALF_NS);
        check("output moved on reset release with CLK high");
        fall();
        #(HALF_NS - 2.0);
        check("code taken before reset applied after it");
        #1;
    endtask

    // RANDOM SEQUENCE
    task automatic random_sequence();
        int choice;

        for (int step = 0; step < RANDOM_LOADS; step++) begin
            choice = $unsigned($random(seed)) % 100;
            if (choice < 2)
                reset_parked_low($unsigned($random(seed)) % 3);
            else if (choice < 4)
                reset_parked_high($unsigned($random(seed)) % 64, $random(seed));
            else if (choice < 10)
                park_low(HALF_NS * (1 + $unsigned($random(seed)) % 6));
            if (choice >= 90)
                load($unsigned($random(seed)) % 64, $random(seed), HALF_NS * (1 + $unsigned($random(seed)) % 6));
            else
                load($unsigned($random(seed)) % 64, $random(seed));
        end
    endtask

    // RUN
    initial begin
        void'($value$plusargs("seed=%d", seed));
        $display("seed = %0d", seed);
        wait (dut.loaded);
        lsb_low = dut.fs_low / 63.0;
        lsb_high = dut.fs_high / 63.0;
        v_iout = dut.v_ref;

        // power-up in reset
        // RST_N is asserted by an edge, because an asynchronous reset in RTL acts on its edge
        // and a register that powers up under a low RST_N stays unknown until CLK rises.
        #1;
        rst_n = 1'b0;
        #20;
        check("output in reset at power-up");
        #(HALF_NS);
        rst_n = 1'b1;
        #(HALF_NS - 1.0);

        // every code up and down in each range
        for (int high = 0; high < 2; high++) begin
            for (int value = 0; value < 64; value++)
                load(value, high);
            for (int value = 63; value >= 0; value--)
                load(value, high);
        end

        // range changes at high codes
        for (int value = 48; value < 64; value++) begin
            load(value, 1'b0);
            load(value, 1'b1);
            load(value, 1'b0);
        end
        load(63, 1'b0);
        load(16, 1'b1);
        load(63, 1'b1);
        load(16, 1'b0);
        load(63, 1'b1);
        load(63, 1'b0);

        // reset in mid-sequence
        load(63, 1'b1);
        reset_parked_high(40, 1'b1);
        load(63, 1'b1);
        load(63, 1'b1, 4 * HALF_NS);
        reset_parked_low(0);
        load(63, 1'b0);
        reset_parked_low(2);
        load(1, 1'b1);
        load(62, 1'b0);

        random_sequence();
        load(0, 1'b0);

        $display("loads = %0d", loads);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
