// seq_reset: Icarus reset test of rtl/seq.sv. Drives every input to a known level, holds RST_N (and READY)
// low across CLK edges, and counts the outputs still x or z after reset (before and after one clock).
`timescale 1ns/1ps
module tb;
  logic CLK = 1'b0, RST_N = 1'b0, EN_Q = 1'b1, WE_Q = 1'b1, READY = 1'b0;
  wire PRE_N, WLEN, LIFT, WDEN, QLE, DCAP;
  integer unknown = 0;
  seq dut (.CLK, .RST_N, .EN_Q, .WE_Q, .READY, .PRE_N, .WLEN, .LIFT, .WDEN, .QLE, .DCAP);
  task automatic count(input string when);
    logic [5:0] o;
    o = {PRE_N, WLEN, LIFT, WDEN, QLE, DCAP};
    for (int i = 0; i < 6; i++) if (o[i] === 1'bx || o[i] === 1'bz) unknown++;
    $display("%s: PRE_N=%b WLEN=%b LIFT=%b WDEN=%b QLE=%b DCAP=%b", when, PRE_N, WLEN, LIFT, WDEN, QLE, DCAP);
  endtask
  initial begin
    #5  CLK = 1'b1;          // an edge inside reset
    #10 CLK = 1'b0;
    #5  count("in reset, CLK low");
    CLK = 1'b1; #5 count("in reset, CLK high");
    // release: READY and RST_N rise in the high half, then one more cycle
    READY = 1'b1; RST_N = 1'b1; #5 count("after reset, release cycle");
    CLK = 1'b0; #10 CLK = 1'b1; #5 count("after reset, next cycle");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
