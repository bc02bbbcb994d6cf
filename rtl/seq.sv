// seq: Bogret's access sequencer (stdcells on VDDP, reset while !READY).
// Ports: CLK, RST_N (async, active low, = READY from stbyctl), EN_Q, WE_Q (always-on inlats, valid
// about 0.4 ns after CLK rises, held a whole cycle), READY; outputs PRE_N WLEN LIFT WDEN QLE DCAP.
// Timing (one cycle, CLK high = access, CLK low = precharge):
//   a     = CLKD & READY & EN_Q        access window; CLKD = CLK through a delay cell that outlasts the
//                                      inlats' CLK->Q, so an old EN_Q cannot open a window; READY gates it,
//                                      so on a release edge the access starts at READY (not at the edge)
//   PRE_N = a | WLEN_D2                precharge off from the window's start until two delays after WL falls
//   WLEN  = A_D1 & (!WE_Q | WR_OK)     one delay after the window (decode settled), ends one delay after it
//   LIFT  = a & wr & WLEN_D            write: one delay after WLEN (WL is up), ends at CLK fall, before WLEN
//   QLE   = a & rd & WLEN              read: latch open with WL, closes at CLK fall, before WLEN
//   WDEN  = wr & (WLEN | WLEN_D)       write: drive BL with WL, release one delay after WL ends, a delay
//                                      before precharge returns
//   DCAP  = CLK | WDEN                 write-data latch closed at CLK rising and until WDEN has fallen:
//                                      with DCAP = !CLK it opened at CLK fall while WDEN still drove
//                                      the lifted row, and the next cycle's D reached the bitlines
// WR_OK is a flop set by the first CLK rising after reset: a write issued on the release edge (the edge
// that wakes the macro, sampled while RST_N was low) is not performed (R9): no WL, LIFT or WDEN; a read
// on it is served. Phase delays are kit delay cells kept through synthesis; no # delays.
module seq (
    input  logic CLK,
    input  logic RST_N,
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
  logic clk_d1, clk_d;        // CLK delayed past the inlats' CLK->Q
  logic a, a_d;               // access window and its delayed copy (decode settles)
  logic wlen_d, wlen_d2;      // WLEN delayed: WL is up (LIFT); WL is down (precharge)
  logic wr_ok;                // 0 in the release cycle: a write there is not performed
  logic wr, rd;

  // delay chain: CLK -> CLKD, about 0.5 ns typical (sd3 + sd1)
  (* keep *) sg13g2_dlygate4sd3_1 u_dclk1 (.X(clk_d1), .A(CLK));
  (* keep *) sg13g2_dlygate4sd1_1 u_dclk2 (.X(clk_d),  .A(clk_d1));
  // window -> WLEN: about 0.4 ns typical (decode after the address settles)
  (* keep *) sg13g2_dlygate4sd3_1 u_dwin  (.X(a_d),    .A(a));
  // WLEN -> LIFT and WDEN hold: about 0.4 ns typical (WL driver and decoder delay)
  (* keep *) sg13g2_dlygate4sd3_1 u_dwl1  (.X(wlen_d), .A(WLEN));
  // WLEN_D -> precharge return: about 0.4 ns typical after WDEN releases
  (* keep *) sg13g2_dlygate4sd3_1 u_dwl2  (.X(wlen_d2), .A(wlen_d));

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) wr_ok <= 1'b0;
    else        wr_ok <= 1'b1;

  assign wr    = WE_Q & wr_ok;
  assign rd    = ~WE_Q;
  assign a     = clk_d & READY & EN_Q;
  assign WLEN  = a_d & (rd | wr);
  assign PRE_N = a | wlen_d2;
  assign LIFT  = a & wr & wlen_d;
  assign QLE   = a & rd & WLEN;
  assign WDEN  = wr & (WLEN | wlen_d);
  assign DCAP  = CLK | WDEN;
endmodule
