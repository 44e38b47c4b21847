// db_ctrl: conversion controller of dense-bridge.
//
// Ports
//   CLK         in   1 MHz conversion clock
//   RST_N       in   asynchronous reset, active low. It asserts at once; it is released
//                    through two flops (synchronous release), so no flop leaves reset on
//                    a different edge from the others.
//   EN          in   conversion request from the power manager (asynchronous: two
//                    synchronising flops)
//   OSR[1:0]    in   cycles per conversion: 00 = 128, 01 = 512 (product), 10 = 1024,
//                    11 = 4096; latched when the synchronised EN rises, so a change while
//                    a conversion runs takes effect at the next EN rise
//   BS          in   the comparator's decision, held by its SR latch after each CMP_CLK
//                    rising edge
//   PD_N        out  1 = analog blocks powered (wake and conversion), 0 = power-down
//   INT_RST     out  1 = integrator reset switches closed. It rests at 1 whenever PD_N = 0
//                    (idle, sleep, reset), so the integrator starts every conversion from a
//                    discharged Cint; it falls when the decisions start
//   CMP_CLK     out  StrongARM clock: CLK gated by a latch that is transparent while CLK is
//                    low, so its enable changes only while CLK is low and CMP_CLK never
//                    glitches (its pulses are whole CLK high phases)
//   CHOP        out  the integrator's chopper phase (design review F1): f_clk/2 while the
//                    decisions run, toggling on CLK falling edges only, half a period from
//                    each decision, so every decision interval holds half of each phase;
//                    0 in power-down, idle, reset and after an abort (see Chopping below)
//   COUNT[12:0] out  number of ones among the N counted decisions (0..4096); 0 from the EN
//                    rise, final when READY rises, held while asleep, cleared by an abort
//   READY       out  1 = COUNT is the result of a complete conversion
//
// Conversion (the architecture, Conversion). Edges are CLK rising edges unless said.
//   1. Edge e0: the synchronised EN (second flop) is seen high in IDLE: PD_N = 1,
//      INT_RST = 1, COUNT = 0, READY = 0, OSR latched. e0 is the 3rd edge after EN rises.
//   2. Edge e0 + K_WAKE: INT_RST falls and the clock gate opens. The StrongARM decides on
//      the CMP_CLK rising edges e0 + K_WAKE + k, k = 1..N (the integrator has integrated
//      one full cycle before the first decision). BS is sampled on the CLK falling edge
//      half a period after each decision, and added to COUNT on the next rising edge.
//   3. Edge e0 + K_WAKE + N + 1, after the N-th sample: COUNT holds the number of ones,
//      READY = 1, PD_N = 0, INT_RST = 1; the clock gate closed after the N-th pulse. The
//      macro sleeps until EN falls.
//   Chopping: CHOP toggles on the N CLK falling edges e0 + K_WAKE + k + 1/2, k = 0..N-1,
//   that is on every falling edge from the one after INT_RST falls to the one before the
//   N-th decision (the falling edges while the clock-gate enable is 1). CHOP is 0 from
//   INT_RST's fall to the first toggle and 1 from there to the first decision, so the
//   integration before the first decision holds half of each phase, as does every interval
//   between decisions k and k+1; N is even, so the N-th toggle returns CHOP to 0 half a
//   period before the N-th decision and CHOP stays 0 from there on. CHOP is the toggle flop
//   ANDed with the clock-gate enable: the two never change on the same edge (falling and
//   rising), so CHOP cannot glitch, and an abort or RST_N brings it to 0 on the edge that
//   lowers PD_N (or at once), never later.
//   EN seen low (through the synchroniser) in DONE clears READY. EN seen low during wake
//   or conversion aborts: PD_N = 0, INT_RST = 1, clock gate closed, COUNT = 0, no READY.
//   Latencies: PD_N rises, and READY or PD_N fall, at the 3rd CLK edge after EN changes.
//   t_wake (EN rise to the first counted decision) is K_WAKE + 3 to K_WAKE + 4 cycles.
//
// Handshake rule: after lowering EN, the power manager keeps EN low for at least 3 CLK
// cycles and until READY is 0 before raising it again; a shorter low pulse may be missed.
// The controller needs the synchronised EN low on one edge, so any low pulse that spans
// a CLK rising edge is seen; 3 cycles give margin for a metastable first flop.
//
// With RST_N low: PD_N = 0, INT_RST = 1, CMP_CLK = 0, CHOP = 0, COUNT = 0, READY = 0. A reset that
// asserts while CLK is high ends a CMP_CLK pulse early (CMP_CLK = 0 under reset).
//
// K_WAKE: cycles from PD_N's rise to INT_RST's fall, 1 to 4096 (bias settling and the
// OTA's start-up; the wakeup bench judges the choice). 6: db_bias settles within 2 % in
// <= 1.6 us and the integrator's outputs within ~1 us of PD_N at every corner (their benches),
// so 6 us leaves margin while t_wake stays ~10 us against the 14 us budget.

module db_ctrl #(
  parameter int K_WAKE = 6
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic [1:0]  OSR,
  input  logic        BS,
  output logic        PD_N,
  output logic        INT_RST,
  output logic        CMP_CLK,
  output logic        CHOP,
  output logic [12:0] COUNT,
  output logic        READY
);

  typedef enum logic [2:0] {
    S_IDLE = 3'd0,  // asleep, no result
    S_WAKE = 3'd1,  // powered, integrator in reset, K_WAKE cycles
    S_CONV = 3'd2,  // clock gate open, N decisions
    S_LAST = 3'd3,  // one cycle for the N-th sample to be added
    S_DONE = 3'd4   // asleep, COUNT valid, READY = 1
  } state_t;

  // ---- reset: asynchronous assertion, release on the 2nd CLK edge after RST_N rises
  logic [1:0] rst_q;
  logic       rst_n_i;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) rst_q <= 2'b00;
    else        rst_q <= {rst_q[0], 1'b1};

  assign rst_n_i = rst_q[1];

  // ---- EN synchroniser: two flops
  logic en_s1, en_s2;

  always_ff @(posedge CLK or negedge rst_n_i)
    if (!rst_n_i) begin
      en_s1 <= 1'b0;
      en_s2 <= 1'b0;
    end else begin
      en_s1 <= EN;
      en_s2 <= en_s1;
    end

  // ---- state, cycle counter (wake cycles, then decisions), latched OSR
  state_t      st, nxt;
  logic [11:0] cyc;       // cycles spent in S_WAKE or S_CONV, from 0
  logic [11:0] last_dec;  // N - 1
  logic [1:0]  osr_q;
  logic        cg_en;     // clock-gate enable: 1 while in S_CONV
  logic        dec_valid; // 1: this CLK cycle began with a CMP_CLK pulse (a decision)
  logic        bs_s;      // BS sampled on the CLK falling edge after a decision
  logic        cg_q;      // clock-gate latch
  logic        chop_q;    // chopper toggle flop (CLK falling edges)

  always_comb
    case (osr_q)
      2'b00:   last_dec = 12'd127;
      2'b01:   last_dec = 12'd511;
      2'b10:   last_dec = 12'd1023;
      default: last_dec = 12'd4095;
    endcase

  always_comb begin
    nxt = st;
    case (st)
      S_IDLE: if (en_s2) nxt = S_WAKE;
      S_WAKE: if (!en_s2) nxt = S_IDLE;
              else if (cyc == 12'(K_WAKE - 1)) nxt = S_CONV;
      S_CONV: if (!en_s2) nxt = S_IDLE;
              else if (cyc == last_dec) nxt = S_LAST;
      S_LAST: if (!en_s2) nxt = S_IDLE;
              else nxt = S_DONE;
      S_DONE: if (!en_s2) nxt = S_IDLE;
      default: nxt = S_IDLE;
    endcase
  end

  always_ff @(posedge CLK or negedge rst_n_i)
    if (!rst_n_i) begin
      st        <= S_IDLE;
      cyc       <= '0;
      osr_q     <= 2'b00;
      cg_en     <= 1'b0;
      dec_valid <= 1'b0;
      COUNT     <= '0;
      PD_N      <= 1'b0;
      INT_RST   <= 1'b1;
      READY     <= 1'b0;
    end else begin
      st <= nxt;

      if (nxt != st)
        cyc <= '0;
      else if (st == S_WAKE || st == S_CONV)
        cyc <= cyc + 12'd1;

      if (st == S_IDLE && nxt == S_WAKE)
        osr_q <= OSR;

      // The gate latch passes cg_en during the low phase after this edge, so a pulse
      // follows on the next edge: pulses on e0 + K_WAKE + 1 .. e0 + K_WAKE + N.
      cg_en     <= (nxt == S_CONV);
      dec_valid <= cg_en && (nxt != S_IDLE);

      if (st == S_IDLE && nxt == S_WAKE)
        COUNT <= '0;                         // a fresh conversion
      else if (nxt == S_IDLE && st != S_DONE)
        COUNT <= '0;                         // abort: no partial result
      else if (dec_valid && (st == S_CONV || st == S_LAST))
        COUNT <= COUNT + {12'd0, bs_s};

      PD_N    <= (nxt == S_WAKE) || (nxt == S_CONV) || (nxt == S_LAST);
      INT_RST <= !((nxt == S_CONV) || (nxt == S_LAST));
      READY   <= (nxt == S_DONE);
    end

  // ---- BS sampler: CLK falling edge, half a period after the decision
  always_ff @(negedge CLK or negedge rst_n_i)
    if (!rst_n_i)       bs_s <= 1'b0;
    else if (dec_valid) bs_s <= BS;

  // ---- chopper phase: toggles on the CLK falling edges while the gate enable is 1
  always_ff @(negedge CLK or negedge rst_n_i)
    if (!rst_n_i)   chop_q <= 1'b0;
    else if (cg_en) chop_q <= !chop_q;
    else            chop_q <= 1'b0;

  assign CHOP = chop_q & cg_en;

  // ---- clock gate: latch transparent while CLK is low, ANDed with CLK
  always_latch
    if (!rst_n_i)  cg_q = 1'b0;
    else if (!CLK) cg_q = cg_en;

  assign CMP_CLK = CLK & cg_q;

endmodule
