// Bogret's access sequencer: orders precharge, wordline, lift, write drive and the Q latch.
module seq (
    input  logic CLK,     // gated clock from clkgate, low while asleep
    input  logic RST_N,   // not ISO, from stbyctl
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
  logic rd_d2, rd_d3, rd_d4, rd_d5, rd_d6, rd_d7, rd_end;
  logic wr_ok;
  logic wr, rd;
  logic pre_early, rd_win, qle_i;

  // DELAY CELLS
  // CLK past the input latches' CLK to Q, so that an old EN_Q cannot open a window
  (* keep *) sg13g2_dlygate4sd3_1 u_dclk1 (.X(clk_d1), .A(CLK));
  (* keep *) sg13g2_dlygate4sd1_1 u_dclk2 (.X(clk_d),  .A(clk_d1));
  // a write's decode settles before WLEN
  (* keep *) sg13g2_dlygate4sd3_1 u_dwin  (.X(a_d),    .A(a));
  // read window: the slow cell trips the sense stage at ss with margin, and the Q latch closes
  // one stage before WLEN falls
  (* keep *) sg13g2_dlygate4sd3_1 u_drd2  (.X(rd_d2),  .A(a_d));
  (* keep *) sg13g2_dlygate4sd3_1 u_drd3  (.X(rd_d3),  .A(rd_d2));
  (* keep *) sg13g2_dlygate4sd3_1 u_drd4  (.X(rd_d4),  .A(rd_d3));
  (* keep *) sg13g2_dlygate4sd3_1 u_drd5  (.X(rd_d5),  .A(rd_d4));
  (* keep *) sg13g2_dlygate4sd3_1 u_drd6  (.X(rd_d6),  .A(rd_d5));
  (* keep *) sg13g2_dlygate4sd3_1 u_drd7  (.X(rd_d7),  .A(rd_d6));
  (* keep *) sg13g2_dlygate4sd1_1 u_drd8  (.X(rd_end), .A(rd_d7));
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
  // A read's WL starts at `a`, since clk_d already waits for the address latches and the
  // predecode, and it is a pulse that ends at rd_end. The WL's read assist draws a static current
  // while WL is high, so a WL held for the whole high phase costs most of the read energy. The
  // read on a release edge keeps the whole high phase, because the rows' sources are still
  // coming down from the clamp when READY rises and its bit line falls several times slower.
  // Precharge is released a delay stage early, so it is off before the read's WL; with a stale
  // EN_Q that term only floats the bit lines for one stage.
  assign wr        = WE_Q & wr_ok;
  assign rd        = ~WE_Q;
  assign a         = clk_d & READY & EN_Q;
  assign pre_early = clk_d1 & READY & EN_Q;
  assign rd_win    = a & rd & (~rd_end | ~wr_ok);
  assign WLEN      = (a_d & wr) | rd_win;
  assign PRE_N     = pre_early | a | wlen_d2;
  assign qle_i     = a & rd & (~rd_d7 | ~wr_ok);

  assign WDEN      = wr & (WLEN | wlen_d);

  // QLE AND LIFT DRIVERS
  // A one-stage gate gave QLE a 2 ns rise at ss, and the Q latch then followed the sense stage
  // 0.8 ns late. LIFT carries sixteen rows' gates, and the NOR2 that synthesis chose for it once
  // rose 0.4 V in 7 ns at ss, so it keeps the AND3 it had. A buf_4 on QLE and PRE_N made the
  // whole-macro transient about five times slower to solve.
  (* keep *) sg13g2_buf_2  u_bqle (.X(QLE),  .A(qle_i));
  (* keep *) sg13g2_and3_1 u_lift (.X(LIFT), .A(a), .B(wr), .C(wlen_d));

  // DATA LATCH CLOCK
  // Write-data latch held until WDEN has fallen, so the next cycle's D cannot reach a lifted row.
  // CLK keeps the same three gates as its load: with an inverter added to it by synthesis the
  // whole-macro transient stopped at the release edge, where CLK rises into the still unpowered
  // sequencer.
  (* keep *) sg13g2_or2_1  u_dcap (.X(DCAP), .A(CLK), .B(WDEN));
endmodule
