// Reset test of the sequencer: every output must be known from the reset onwards.
`timescale 1ns/1ps
module tb;
  logic CLK = 1'bx, RST_N = 1'bx, EN_Q = 1'bx, WE_Q = 1'bx, READY = 1'bx;
  wire PRE_N, WLEN, LIFT, WDEN, QLE, DCAP;
  logic [5:0] bad = 6'b0;          // one bit an output: seen unknown
  integer samples = 0, n = 0;
  logic checking = 1'b0;
  function automatic string oname(input int i);
    case (i) 0: return "DCAP"; 1: return "QLE"; 2: return "WDEN"; 3: return "LIFT"; 4: return "WLEN";
      default: return "PRE_N"; endcase
  endfunction

  seq dut (.CLK, .RST_N, .EN_Q, .WE_Q, .READY, .PRE_N, .WLEN, .LIFT, .WDEN, .QLE, .DCAP);

  // sampler: every 0.5 ns while checking
  always #0.5 if (checking) begin
    logic [5:0] o;
    o = {PRE_N, WLEN, LIFT, WDEN, QLE, DCAP};
    samples++;
    for (int i = 0; i < 6; i++)
      if (o[i] === 1'bx || o[i] === 1'bz) begin
        if (!bad[i]) $display("unknown: %s = %b at %0t ps (RST_N=%b)", oname(i), o[i], $time, RST_N);
        bad[i] = 1'b1;
      end
  end

  // one clock cycle: rising edge, inputs change after CLK->Q, falling edge at half period
  task automatic cycle(input logic en, input logic we, input bit wake);
    CLK = 1'b1;
    #0.4 EN_Q = en; WE_Q = we;
    if (wake) begin #2.6 RST_N = 1'b1; READY = 1'b1; #3; end
    else #5.6;
    $display("%0t ps: RST_N=%b EN_Q=%b WE_Q=%b, CLK high: PRE_N=%b WLEN=%b LIFT=%b WDEN=%b QLE=%b DCAP=%b",
             $time, RST_N, EN_Q, WE_Q, PRE_N, WLEN, LIFT, WDEN, QLE, DCAP);
    #4 CLK = 1'b0;
    #10;
  endtask

  initial begin
    #5 RST_N = 1'b0; READY = 1'b0;  // reset arrives with CLK and the latched inputs still unknown
    #1 CLK = 1'b0; EN_Q = 1'b1; WE_Q = 1'b1;
    #4 checking = 1'b1;           // from here every output must be known
    cycle(1, 1, 0); cycle(1, 0, 0); cycle(0, 1, 0);   // edges inside reset
    cycle(1, 1, 1);                                   // release edge: a write (not performed), READY late
    cycle(1, 0, 0); cycle(1, 1, 0); cycle(0, 0, 0); cycle(0, 1, 0);
    cycle(1, 1, 0); cycle(1, 0, 0); cycle(1, 0, 0); cycle(0, 0, 0);
    checking = 1'b0;
    for (int i = 0; i < 6; i++) n += bad[i];
    $display("samples taken: %0d", samples);
    $display("unknown_outputs = %0d", n);
    $finish;
  end
endmodule
