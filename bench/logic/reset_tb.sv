// Reset test of code_logic from every power-up state of its register that Icarus can hold.
`timescale 1ns / 1ps
module reset_tb;
    localparam int STATE_BITS = 7;            // code_q and range_q
    localparam int REPORTED = 20;

    logic        clk;
    logic        rst_n;
    logic [5:0]  code;
    logic        range_in;
    logic [62:0] therm;
    logic        range_q;

    code_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (code),
        .range_in (range_in),
        .therm    (therm),
        .range_q  (range_q)
    );

    int unknown_outputs = 0;
    int cases = 0;
    logic reset_starts [3] = '{1'bx, 1'bz, 1'b1};
    logic clock_parks [4] = '{1'b0, 1'b1, 1'bx, 1'bz};
    int   reset_levels = 3;                   // the first so many of each, +reset_levels=N
    int   clock_levels = 4;

    function automatic logic level(input int digit);
        case (digit)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic check(input string when, input logic [STATE_BITS-1:0] state,
                         input logic clock_level, input logic reset_start);
        if ($isunknown({therm, range_q})) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED)
                $display("unknown output %s: register %b, CLK %b, RST_N from %b: therm %b range_q %b",
                         when, state, clock_level, reset_start, therm, range_q);
        end
    endtask

    // CASES
    // Each case deposits a register state with force and release, which leaves it in the
    // register, then asserts RST_N by an edge from its power-up level (1, X or Z), because an
    // asynchronous reset in RTL acts on that edge. The inputs stay unknown through reset.
    initial begin
        logic [STATE_BITS-1:0] state;
        logic                  clock_level, reset_start;
        int                    remainder;

        void'($value$plusargs("reset_levels=%d", reset_levels));
        void'($value$plusargs("clock_levels=%d", clock_levels));
        for (int start = 0; start < reset_levels; start++)
            for (int clock_digit = 0; clock_digit < clock_levels; clock_digit++)
                for (int index = 0; index < 4 ** STATE_BITS; index++) begin
                    remainder = index;
                    for (int bit_index = 0; bit_index < STATE_BITS; bit_index++) begin
                        state[bit_index] = level(remainder % 4);
                        remainder /= 4;
                    end
                    reset_start = reset_starts[start];
                    clock_level = clock_parks[clock_digit];

                    clk = clock_level;
                    rst_n = reset_start;
                    code = 'x;
                    range_in = 1'bx;
                    #1;
                    force dut.code_q = state[5:0];
                    force dut.range_q = state[6];
                    #1;
                    release dut.code_q;
                    release dut.range_q;
                    #1;
                    if ({dut.range_q, dut.code_q} !== state)
                        $fatal(1, "reset_tb: register state %b not deposited (holds %b)",
                               state, {dut.range_q, dut.code_q});

                    rst_n = 1'b0;
                    #1;
                    check("in reset", state, clock_level, reset_start);
                    rst_n = 1'b1;
                    #1;
                    check("after reset with CLK parked", state, clock_level, reset_start);
                    code = 6'd37;
                    range_in = 1'b1;
                    clk = 1'b0;
                    #1;
                    clk = 1'b1;
                    #1;
                    check("after the first clock", state, clock_level, reset_start);
                    cases++;
                end

        $display("cases = %0d", cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
