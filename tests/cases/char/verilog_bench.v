// verilog_bench.v    caseff takes D on the rising edge of CLK only
`timescale 1ns/1ps
module verilog_bench;
    reg clk = 0;
    reg d = 0;
    wire q;
    integer errors = 0;

    caseff dut (.CLK(clk), .D(d), .Q(q));

    initial begin
        #1 d = 1;
        #1 clk = 1;
        #1 if (q !== 1'b1) errors = errors + 1;
        d = 0;
        #1 clk = 0;
        #1 if (q !== 1'b1) errors = errors + 1;
        #1 clk = 1;
        #1 if (q !== 1'b0) errors = errors + 1;
        if (errors == 0) $display("bench passed");
        else $display("bench failed: %0d errors", errors);
        $finish;
    end
endmodule
