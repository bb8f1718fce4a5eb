// Settling of the real-number model on a step from code 0 to 63 that is cut short by a step back to 0.
`timescale 1ns / 1ps
module model_settle_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] code = '0;
    logic       range_pin = 1'b0;
    real        v_iout = 2.0;
    real        i_iout;

    kohl_sink_model dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (code),
        .range_in (range_pin),
        .v_iout   (v_iout),
        .i_iout   (i_iout)
    );

    always #10 clk = ~clk;

    // Code 63 is applied at 20 ns and code 0 at 40 ns. Samples fall half a picosecond
    // after the model's 1 ns refresh.
    initial begin
        #3 rst_n = 1'b1;
        #2 code = 63;
        #20 code = 0;
        #5.0005 $display("at_30ns = %.10e", i_iout);
        #10 $display("at_40ns = %.10e", i_iout);
        #10 $display("at_50ns = %.10e", i_iout);
        #1000 $display("at_1050ns = %.10e", i_iout);
        $finish;
    end
endmodule
