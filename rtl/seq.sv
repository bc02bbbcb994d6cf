// Bogret's access sequencer: orders precharge, wordline, lift, write drive and the Q latch.
module seq (
    input  logic CLK,     // gated clock from clkgate, low while asleep
    input  logic RST_N,   // READY from stbyctl
    input  logic EN_Q,
    input  logic WE_Q,
    input  logic READY,
    output logic PRE_N,
    output logic WLEN,
    output logic LIFT,
    output logic WDEN,
    output logic QLE,
    output logic DCAP
);
  logic clk_d1, clk_d;
  logic a, a_d;
  logic wlen_d, wlen_d2;
  logic wr_ok;
  logic wr, rd;

  // DELAY CELLS
  // CLK past the input latches' CLK to Q, so that an old EN_Q cannot open a window
  (* keep *) sg13g2_dlygate4sd3_1 u_dclk1 (.X(clk_d1), .A(CLK));
  (* keep *) sg13g2_dlygate4sd1_1 u_dclk2 (.X(clk_d),  .A(clk_d1));
  // decode settles before WLEN
  (* keep *) sg13g2_dlygate4sd3_1 u_dwin  (.X(a_d),    .A(a));
  // WL is up before LIFT, and down before precharge returns
  (* keep *) sg13g2_dlygate4sd3_1 u_dwl1  (.X(wlen_d), .A(WLEN));
  (* keep *) sg13g2_dlygate4sd3_1 u_dwl2  (.X(wlen_d2), .A(wlen_d));

  // RELEASE CYCLE
  // The gated clock rises a latch delay after the release edge, while RST_N is still low, so
  // wr_ok stays 0 for the whole release cycle and a write issued on that edge is not performed.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) wr_ok <= 1'b0;
    else        wr_ok <= 1'b1;

  // PHASES
  // In the release cycle the address has settled under the header's ramp, so the read's WL
  // starts at READY without the decode delay.
  assign wr    = WE_Q & wr_ok;
  assign rd    = ~WE_Q;
  assign a     = clk_d & READY & EN_Q;
  assign WLEN  = (a_d & (rd | wr)) | (a & rd & ~wr_ok);
  assign PRE_N = a | wlen_d2;
  assign LIFT  = a & wr & wlen_d;
  assign QLE   = a & rd & WLEN;
  assign WDEN  = wr & (WLEN | wlen_d);
  // write-data latch held until WDEN has fallen, so the next cycle's D cannot reach a lifted row
  assign DCAP  = CLK | WDEN;
endmodule
