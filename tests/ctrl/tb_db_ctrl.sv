// tb_db_ctrl: the conversion controller's bench (design review R11: OSR changed during a run,
// aborts during wake and conversion), with the counting, timing and clock-gate checks.
// Run by tests/ctrl/run_tb.py (Icarus, iverilog -g2012).
//
// Each case prints one line, "case NAME: pass" or "case NAME: FAIL (what)"; the bench ends with
// "failures = N", N the number of failing cases. Lines starting "note" report behaviour outside
// the handshake rule and are not judged.
//
// The comparator is modelled here: on each CMP_CLK rising edge it makes decision k (k = 1, 2, ..)
// from the case's stream and drives BS T_CMP later, holding it until the next decision (its SR
// latch). The bench counts the ones among decisions 1..N itself, from the same stream, and
// compares with COUNT. Streams: all zeros, all ones, alternating (decision 1 = 1), a 16-bit
// Galois LFSR (polynomial 0xB400, seed 0xACE1), and edge streams: only decision 1 is 1; decisions
// N and later are 1; all decisions 0 with BS = 1 before the first decision; a window stream whose
// BS carries the decision only from 300 to 700 ns after the edge (the complement elsewhere), so
// only a sample on the CLK falling edge (500 ns) counts the decisions.
//
// CLK: 1 MHz, rising at 500 + k*1000 ns, falling at k*1000 ns. Monitors run for the whole bench:
// every CMP_CLK edge (rises only on a CLK rising edge, falls only on the next CLK falling edge,
// so every pulse is a whole CLK high phase: no glitch), the clock-gate latch (changes only while
// CLK is low), and the registered outputs (change only on CLK rising edges, and are never unknown
// 1 ps after a change, so that the bench also runs on the zero-delay gate-level netlists of make
// flow); changes caused by RST_N are counted apart.
//
// CHOP (design review F1; the controller's header, Chopping): a monitor checks every CHOP edge
// (a toggle only on a CLK falling edge, a whole period after the previous toggle: f_clk/2; a fall
// on a rising edge only where the controller leaves the conversion, i.e. an abort; a fall under
// RST_N at once), its rest state (0 on every CLK edge where PD_N is 0 or INT_RST is 1, and when
// PD_N falls), and its phase against CMP_CLK (at decision k, CHOP = k mod 2 and its last edge
// lies half a period before). Each conversion checks N toggles, the first half a period after
// INT_RST fell.

`timescale 1ns / 1ps

module tb_db_ctrl;

  localparam int K_WAKE = 6;
  localparam int T      = 1000;  // CLK period, ns
  localparam int T_CMP  = 20;    // comparator decision to BS, ns

  localparam int M_ZEROS = 0, M_ONES = 1, M_ALT = 2, M_LFSR = 3,
                 M_FIRST = 4, M_LAST = 5, M_PRE = 6, M_WINDOW = 7;

  // RST_N starts unknown and falls at 1 ns: a reset that is low from the declaration on makes no
  // negedge event, and the flops would wait for the first CLK edge to reset.
  logic       CLK = 1'b0, RST_N = 1'bx, EN = 1'b0, BS = 1'b0;
  initial #1 RST_N = 1'b0;
  logic [1:0] OSR = 2'b00;
  wire        PD_N, INT_RST, CMP_CLK, CHOP, READY;
  wire [12:0] COUNT;

  db_ctrl #(.K_WAKE(K_WAKE)) dut (
    .CLK(CLK), .RST_N(RST_N), .EN(EN), .OSR(OSR), .BS(BS),
    .PD_N(PD_N), .INT_RST(INT_RST), .CMP_CLK(CMP_CLK), .CHOP(CHOP), .COUNT(COUNT), .READY(READY)
  );

  always #(T/2) CLK = ~CLK;

  function automatic int osr_n(input logic [1:0] o);
    case (o)
      2'b00:   return 128;
      2'b01:   return 512;
      2'b10:   return 1024;
      default: return 4096;
    endcase
  endfunction

  function automatic string mode_name(input int m);
    case (m)
      M_ZEROS: return "zeros";
      M_ONES:  return "ones";
      M_ALT:   return "alternating";
      M_LFSR:  return "lfsr";
      M_FIRST: return "first_only";
      M_LAST:  return "from_nth";
      M_PRE:   return "stale_one";
      default: return "window";
    endcase
  endfunction

  // ---------------------------------------------------------------- comparator model
  // CHOP monitor state (the monitors are below; the comparator model checks the phase)
  int    chop_toggles = 0;  // toggles on CLK falling edges in this conversion (arm() clears)
  int    chop_edges = 0, chop_bad = 0, chop_rest_bad = 0, chop_phase_bad = 0, chop_pd_bad = 0;
  int    chop_abort_falls = 0, chop_rst_falls = 0;
  time   chop_last_t = 0, chop_first_t = 0;
  string chop_first_bad = "";

  int          mode = M_ZEROS;
  int          n_exp = 128;   // decisions the bench expects in this conversion
  int          dec_n = 0;     // CMP_CLK rising edges since the bench armed the conversion
  int          exp_ones = 0;  // ones among decisions 1..n_exp
  logic [15:0] lfsr = 16'hACE1;
  time         t_first = 0, t_last_dec = 0;

  always @(posedge CMP_CLK) begin : comparator
    bit b;
    dec_n = dec_n + 1;
    if (CHOP !== 1'(dec_n % 2) || $time - chop_last_t != T/2) begin
      chop_phase_bad++;
      if (chop_first_bad == "")
        chop_first_bad = $sformatf("decision %0d at %0d ns: CHOP %b, last CHOP edge %0d ns before",
                                   dec_n, $time, CHOP, $time - chop_last_t);
    end
    if (dec_n == 1) t_first = $time;
    t_last_dec = $time;
    case (mode)
      M_ZEROS: b = 1'b0;
      M_ONES:  b = 1'b1;
      M_ALT:   b = (dec_n % 2 == 1);
      M_FIRST: b = (dec_n == 1);
      M_LAST:  b = (dec_n >= n_exp);
      M_PRE:   b = 1'b0;
      default: begin  // M_LFSR, M_WINDOW
        b    = lfsr[0];
        lfsr = (lfsr >> 1) ^ (lfsr[0] ? 16'hB400 : 16'h0000);
      end
    endcase
    if (dec_n <= n_exp) exp_ones = exp_ones + b;
    if (mode == M_WINDOW) begin
      BS = ~b;
      #300 BS = b;
      #400 BS = ~b;
    end else begin
      #(T_CMP) BS = b;
    end
  end

  // ---------------------------------------------------------------- output monitors
  time  t_en = 0, t_pdn_rise = 0, t_pdn_fall = 0, t_rst_fall = 0, t_ready_rise = 0, t_ready_fall = 0;
  int   n_pdn_rise = 0, n_ready_rise = 0, n_ready_fall = 0;
  logic [12:0] count_at_pdn;
  logic        ready_at_pdn;

  always @(posedge PD_N) begin
    t_pdn_rise = $time;
    n_pdn_rise++;
    #1;
    count_at_pdn = COUNT;
    ready_at_pdn = READY;
  end
  always @(negedge PD_N)   t_pdn_fall = $time;
  always @(negedge INT_RST) t_rst_fall = $time;
  always @(posedge READY) begin t_ready_rise = $time; n_ready_rise++; end
  always @(negedge READY) begin t_ready_fall = $time; n_ready_fall++; end

  // CMP_CLK: every edge
  int    cc_edges = 0, cc_bad = 0, cc_trunc = 0;
  time   cc_rise_t = 0;
  string cc_first_bad = "";

  always @(CMP_CLK) if ($time > 0) begin
    cc_edges++;
    if (CMP_CLK === 1'b1) begin
      cc_rise_t = $time;
      if (CLK !== 1'b1 || $time % T != T/2) begin
        cc_bad++;
        if (cc_first_bad == "") cc_first_bad = $sformatf("rise at %0d ns off a CLK rising edge", $time);
      end
    end else if (CMP_CLK === 1'b0) begin
      if (RST_N === 1'b0) cc_trunc++;  // reset forces CMP_CLK to 0 at once
      else if (CLK !== 1'b0 || $time % T != 0 || $time - cc_rise_t != T/2) begin
        cc_bad++;
        if (cc_first_bad == "")
          cc_first_bad = $sformatf("fall at %0d ns, pulse of %0d ns", $time, $time - cc_rise_t);
      end
    end else begin
      cc_bad++;
      if (cc_first_bad == "") cc_first_bad = $sformatf("unknown at %0d ns", $time);
    end
  end

  // CHOP: every edge, its rest state and (in the comparator model) its phase against CMP_CLK

  always @(CHOP) if ($time > 0) begin
    chop_edges++;
    if (CHOP !== 1'b0 && CHOP !== 1'b1) begin
      chop_bad++;
      if (chop_first_bad == "") chop_first_bad = $sformatf("CHOP unknown at %0d ns", $time);
    end else if (RST_N === 1'b0) begin
      if (CHOP !== 1'b0) chop_bad++;
      chop_rst_falls++;
    end else if ($time % T == 0 && CLK === 1'b0) begin
      chop_toggles++;
      if (chop_toggles == 1) chop_first_t = $time;
      else if ($time - chop_last_t != T) begin
        chop_bad++;
        if (chop_first_bad == "")
          chop_first_bad = $sformatf("toggle at %0d ns, %0d ns after the previous", $time, $time - chop_last_t);
      end
      chop_last_t = $time;
    end else if ($time % T == T/2 && CHOP === 1'b0) begin
      // a fall on a rising edge: legal only where the controller leaves the conversion (abort)
      #1;
      if (INT_RST !== 1'b1) begin
        chop_bad++;
        if (chop_first_bad == "") chop_first_bad = $sformatf("fall at %0d ns on a rising edge within a conversion", $time - 1);
      end else chop_abort_falls++;
    end else begin
      chop_bad++;
      if (chop_first_bad == "") chop_first_bad = $sformatf("CHOP edge to %b at %0d ns, off a CLK falling edge", CHOP, $time);
    end
  end

  // rest: CHOP is 0 on every CLK edge where the core is powered down or the integrator in reset
  always @(CLK) if ($time > 0) begin
    #1;
    if ((PD_N !== 1'b1 || INT_RST !== 1'b0) && CHOP !== 1'b0) begin
      chop_rest_bad++;
      if (chop_first_bad == "")
        chop_first_bad = $sformatf("CHOP = %b at %0d ns with PD_N %b INT_RST %b", CHOP, $time, PD_N, INT_RST);
    end
  end
  always @(negedge PD_N) begin
    #1;
    if (CHOP !== 1'b0) chop_pd_bad++;
  end

  // the clock-gate latch: changes only while CLK is low (or under reset)
  int latch_changes = 0, latch_bad = 0;
  always @(dut.cg_q) if ($time > 0) begin
    latch_changes++;
    if (dut.rst_n_i === 1'b1 && CLK !== 1'b0) latch_bad++;
    if (dut.cg_q !== 1'b0 && dut.cg_q !== 1'b1) latch_bad++;
  end

  // registered outputs: change only on CLK rising edges (or under reset), never unknown. The
  // unknown check reads the outputs 1 ps after each change, once the time step's zero-delay
  // events have settled: a gate-level netlist without delays resolves a register's bits one
  // event at a time (RST_N's first fall takes COUNT from x to 0 bit by bit), where the RTL sets
  // them in one event; an output still unknown 1 ps on is a failure.
  int out_changes = 0, out_bad = 0;
  string out_first_bad = "";
  task automatic out_flag(string what);
    out_bad++;
    if (out_first_bad == "") out_first_bad = $sformatf("%s at %0t (PD_N %b INT_RST %b READY %b COUNT %b, RST_N %b)", what, $realtime, PD_N, INT_RST, READY, COUNT, RST_N);
  endtask
  always @(PD_N or INT_RST or READY or COUNT) if ($time > 0) begin
    out_changes++;
    if (RST_N === 1'b1 && dut.rst_n_i === 1'b1 && $time % T != T/2) out_flag("change off a CLK edge");
    fork
      begin
        #0.001;
        if (^{PD_N, INT_RST, READY, COUNT} === 1'bx) out_flag("unknown 1 ps after a change");
      end
    join_none
  end

  // ---------------------------------------------------------------- case bookkeeping
  int    failures = 0;
  string why = "";

  task automatic fail(input string s);
    if (why == "") why = s;
    else           why = {why, "; ", s};
  endtask

  task automatic report(input string name);
    if (why == "") $display("case %s: pass", name);
    else begin
      $display("case %s: FAIL (%s)", name, why);
      failures++;
    end
    why = "";
  endtask

  // ---------------------------------------------------------------- conversion helpers
  // Set the stream and OSR for the next conversion (the controller is asleep or idle).
  task automatic arm(input logic [1:0] osr, input int m, input bit init_bs);
    OSR      = osr;
    mode     = m;
    n_exp    = osr_n(osr);
    dec_n    = 0;
    exp_ones = 0;
    lfsr     = 16'hACE1;
    BS       = init_bs;
    t_first  = 0;
    chop_toggles = 0;
    chop_first_t = 0;
    n_pdn_rise   = 0;
    n_ready_rise = 0;
    n_ready_fall = 0;
  endtask

  // Raise EN `phase` ns after a CLK rising edge.
  task automatic raise_en(input int phase);
    @(posedge CLK);
    #(phase);
    EN   = 1'b1;
    t_en = $time;
  endtask

  task automatic drop_en(input int phase);
    @(posedge CLK);
    #(phase);
    EN = 1'b0;
  endtask

  task automatic wait_ready(input int max_cycles, output bit ok);
    ok = 1'b0;
    for (int i = 0; i < max_cycles && !ok; i++) begin
      @(posedge CLK);
      #1;
      ok = (READY === 1'b1);
    end
  endtask

  // The handshake rule: EN low for at least 3 cycles and until READY is 0.
  task automatic end_conv();
    drop_en(300);
    #(3*T);
    for (int i = 0; i < 20 && READY !== 1'b0; i++) @(posedge CLK);
    if (READY !== 1'b0) fail("READY still 1 20 cycles after the EN low period");
  endtask

  // Checks made once READY has risen. check_en: the EN-to-PD_N latency is checked.
  task automatic check_conv(input bit check_en, input int sleep_cycles);
    logic [12:0] held;
    int          d;
    if (COUNT !== exp_ones[12:0])
      fail($sformatf("COUNT %0d, the stream's count %0d (%s, N = %0d)", COUNT, exp_ones,
                     mode_name(mode), n_exp));
    if (dec_n != n_exp) fail($sformatf("%0d CMP_CLK edges, expected %0d", dec_n, n_exp));
    if (PD_N !== 1'b0)    fail("PD_N not 0 with READY");
    if (INT_RST !== 1'b1) fail("INT_RST not 1 with READY");
    if (check_en && !(t_pdn_rise - t_en > 2*T && t_pdn_rise - t_en <= 3*T))
      fail($sformatf("PD_N rose %0d ns after EN (expected within the 3rd edge)", t_pdn_rise - t_en));
    if (count_at_pdn !== 13'd0 || ready_at_pdn !== 1'b0)
      fail($sformatf("at PD_N's rise COUNT = %0d READY = %b", count_at_pdn, ready_at_pdn));
    if (t_rst_fall - t_pdn_rise != K_WAKE*T)
      fail($sformatf("INT_RST fell %0d ns after PD_N rose (expected %0d)", t_rst_fall - t_pdn_rise,
                     K_WAKE*T));
    if (t_first - t_rst_fall != T)
      fail($sformatf("first CMP_CLK edge %0d ns after INT_RST fell (expected %0d)",
                     t_first - t_rst_fall, T));
    if (t_ready_rise - t_last_dec != T)
      fail($sformatf("READY rose %0d ns after the last decision (expected %0d)",
                     t_ready_rise - t_last_dec, T));
    if (t_pdn_fall != t_ready_rise) fail("PD_N did not fall on READY's edge");
    if (n_ready_rise != 1) fail($sformatf("READY rose %0d times", n_ready_rise));
    if (chop_toggles != n_exp) fail($sformatf("CHOP toggled %0d times, expected %0d", chop_toggles, n_exp));
    if (chop_first_t - t_rst_fall != T/2)
      fail($sformatf("first CHOP toggle %0d ns after INT_RST fell (expected %0d; 0 toggles reads negative)",
                     longint'(chop_first_t) - longint'(t_rst_fall), T/2));
    if (CHOP !== 1'b0) fail("CHOP not 0 with READY");
    // asleep with EN high: nothing moves
    held = COUNT;
    d    = dec_n;
    repeat (sleep_cycles) @(posedge CLK);
    #1;
    if (READY !== 1'b1 || COUNT !== held || PD_N !== 1'b0 || INT_RST !== 1'b1 || dec_n != d)
      fail($sformatf("not asleep %0d cycles after READY (READY %b COUNT %0d PD_N %b INT_RST %b, %0d more CMP_CLK edges)",
                     sleep_cycles, READY, COUNT, PD_N, INT_RST, dec_n - d));
  endtask

  task automatic convert(input logic [1:0] osr, input int m, input bit init_bs, input int phase);
    bit ok;
    arm(osr, m, init_bs);
    raise_en(phase);
    wait_ready(K_WAKE + osr_n(osr) + 10, ok);
    if (!ok) fail($sformatf("no READY (%0d CMP_CLK edges)", dec_n));
    else     check_conv(1'b1, 20);
    end_conv();
  endtask

  // ---------------------------------------------------------------- the cases
  int  m, p;
  bit  ok;
  time t_f;
  int  d0, r0;

  initial begin : cases
    int modes[4];
    int phases[3];
    modes[0]  = M_ZEROS;
    modes[1]  = M_ONES;
    modes[2]  = M_ALT;
    modes[3]  = M_LFSR;
    phases[0] = 1;    // EN falls 1 ns after a CLK rising edge
    phases[1] = 499;  // 1 ns before a falling edge
    phases[2] = 998;  // 2 ns before a rising edge

    // ---- reset_idle: outputs idle under RST_N, and after its release with EN low
    #10;
    if (PD_N !== 1'b0 || INT_RST !== 1'b1 || CMP_CLK !== 1'b0 || CHOP !== 1'b0 || COUNT !== 13'd0 ||
        READY !== 1'b0)
      fail($sformatf("under RST_N: PD_N %b INT_RST %b CMP_CLK %b CHOP %b COUNT %0d READY %b",
                     PD_N, INT_RST, CMP_CLK, CHOP, COUNT, READY));
    #(2*T + 200) RST_N = 1'b1;
    repeat (10) @(posedge CLK);
    #1;
    if (PD_N !== 1'b0 || INT_RST !== 1'b1 || CMP_CLK !== 1'b0 || COUNT !== 13'd0 || READY !== 1'b0 ||
        dec_n != 0)
      fail("not idle after RST_N with EN low");
    report("reset_idle");

    // ---- counts against known streams, every OSR
    for (int o = 0; o < 4; o++)
      for (int i = 0; i < 4; i++) begin
        convert(o[1:0], modes[i], 1'b0, 137 + 211*i);
        report($sformatf("count_%0d_%s", osr_n(o[1:0]), mode_name(modes[i])));
      end

    // ---- exactly N decisions, the first counted one from the first CMP_CLK edge:
    // only decision 1 is 1 (count 1: the first is counted); decisions N and later are 1 (count 1:
    // the N-th is counted, no (N+1)-th sample); BS = 1 before the first decision and all decisions
    // 0 (count 0: nothing sampled before the first decision). Each run also checks N CMP_CLK edges.
    for (int o = 0; o < 4; o++) begin
      convert(o[1:0], M_FIRST, 1'b0, 620);
      convert(o[1:0], M_LAST,  1'b0, 50);
      convert(o[1:0], M_PRE,   1'b1, 880);
      report($sformatf("exact_n_%0d", osr_n(o[1:0])));
    end

    // ---- BS sampled on the CLK falling edge, half a period after the decision
    convert(2'b01, M_WINDOW, 1'b1, 333);
    report("sample_on_falling_edge");

    // ---- READY and self power-down after N, held for 200 cycles with EN high
    arm(2'b01, M_LFSR, 1'b0);
    raise_en(700);
    wait_ready(K_WAKE + 512 + 10, ok);
    if (!ok) fail("no READY");
    else     check_conv(1'b1, 200);
    end_conv();
    if (COUNT !== exp_ones[12:0]) fail("COUNT not held after EN fell");
    report("ready_and_sleep");

    // ---- OSR raised during a run (00 -> 11): the run ends after 128; the next EN rise runs 4096
    arm(2'b00, M_LFSR, 1'b0);
    raise_en(250);
    wait (dec_n == 50);
    #(T/4) OSR = 2'b11;
    wait_ready(K_WAKE + 4096 + 10, ok);
    if (!ok) fail("no READY after the change");
    else check_conv(1'b1, 20);
    end_conv();
    convert(2'b11, M_LFSR, 1'b0, 250);
    report("osr_change_up_mid_run");

    // ---- OSR lowered below the running count (11 -> 00, design review R11): the run still ends
    // after 4096 with READY; the next EN rise runs 128
    arm(2'b11, M_LFSR, 1'b0);
    raise_en(410);
    wait (dec_n == 1000);
    #(T/4) OSR = 2'b00;
    wait_ready(K_WAKE + 4096 + 10, ok);
    if (!ok) fail("no READY after OSR was lowered below the running count");
    else check_conv(1'b1, 20);
    end_conv();
    convert(2'b00, M_LFSR, 1'b0, 410);
    report("osr_change_down_mid_run");

    // ---- abort during wake: PD_N falls by the 3rd edge, no decision, no READY; then a fresh run
    arm(2'b01, M_ONES, 1'b0);
    raise_en(100);
    @(posedge PD_N);
    // EN falls K_WAKE - 5 cycles into the wake, so that with the synchroniser's 2 to 3 cycles
    // the abort lands before INT_RST would fall (K_WAKE >= 6)
    repeat (K_WAKE - 5) @(posedge CLK);
    #300 EN = 1'b0;
    t_f = $time;
    #(3*T);
    if (PD_N !== 1'b0 || INT_RST !== 1'b1 || READY !== 1'b0)
      fail($sformatf("3 cycles after EN fell: PD_N %b INT_RST %b READY %b", PD_N, INT_RST, READY));
    repeat (20) @(posedge CLK);
    #1;
    if (dec_n != 0) fail($sformatf("%0d CMP_CLK edges after an abort in wake", dec_n));
    if (n_ready_rise != 0) fail("READY rose after an abort");
    if (n_pdn_rise != 1 || PD_N !== 1'b0) fail("PD_N rose again without EN");
    if (COUNT !== 13'd0) fail($sformatf("COUNT %0d after an abort", COUNT));
    convert(2'b01, M_LFSR, 1'b0, 100);
    report("abort_in_wake");

    // ---- abort during conversion, after 50 decisions of ones
    arm(2'b01, M_ONES, 1'b0);
    raise_en(100);
    wait (dec_n == 50);
    #300 EN = 1'b0;
    t_f = $time;
    #(3*T);
    #1;
    if (PD_N !== 1'b0 || INT_RST !== 1'b1 || READY !== 1'b0)
      fail($sformatf("3 cycles after EN fell: PD_N %b INT_RST %b READY %b", PD_N, INT_RST, READY));
    d0 = dec_n;
    repeat (20) @(posedge CLK);
    #1;
    if (dec_n != d0) fail($sformatf("%0d CMP_CLK edges more than 3 cycles after EN fell", dec_n - d0));
    if (d0 > 53) fail($sformatf("%0d decisions after EN fell", d0 - 50));
    if (n_ready_rise != 0) fail("READY rose after an abort");
    if (COUNT !== 13'd0) fail($sformatf("COUNT %0d after an abort", COUNT));
    convert(2'b01, M_LFSR, 1'b0, 100);
    report("abort_in_conversion");

    // ---- CHOP on aborts: EN falls 300 ns after decision 50 and after decision 51, so that the
    // abort edge finds CHOP at either level; CHOP must be 0 by the edge that lowers PD_N
    r0 = chop_abort_falls;
    for (int k = 50; k <= 51; k++) begin
      arm(2'b01, M_LFSR, 1'b0);
      raise_en(100);
      wait (dec_n == k);
      #300 EN = 1'b0;
      @(negedge PD_N);
      #1;
      if (CHOP !== 1'b0) fail($sformatf("abort after decision %0d: CHOP %b when PD_N fell", k, CHOP));
      repeat (5) @(posedge CLK);
      #1;
      if (CHOP !== 1'b0 || PD_N !== 1'b0) fail($sformatf("abort after decision %0d: CHOP %b PD_N %b 5 cycles on", k, CHOP, PD_N));
      #(3*T);
    end
    if (chop_abort_falls == r0) fail("no abort found CHOP at 1 (the fall on the abort edge was not exercised)");
    convert(2'b00, M_LFSR, 1'b0, 100);
    report("chop_abort");

    // ---- restart at the handshake limit: EN low for exactly 3 cycles after READY, at three phases
    foreach (phases[i]) begin
      arm(2'b00, M_ONES, 1'b0);
      raise_en(400);
      wait_ready(K_WAKE + 128 + 10, ok);
      if (!ok) fail("first conversion: no READY");
      else check_conv(1'b1, 5);
      arm(2'b00, M_ALT, 1'b1);
      @(posedge CLK);
      #(phases[i]) EN = 1'b0;
      #(3*T) EN = 1'b1;
      t_en = $time;
      if (READY !== 1'b0)
        fail($sformatf("phase %0d ns: READY still 1 when EN rose after 3 cycles", phases[i]));
      wait_ready(K_WAKE + 128 + 20, ok);
      if (!ok) fail($sformatf("phase %0d ns: no new conversion", phases[i]));
      else begin
        if (n_ready_fall != 1) fail($sformatf("phase %0d ns: READY fell %0d times", phases[i], n_ready_fall));
        check_conv(1'b1, 5);
      end
      end_conv();
    end
    report("restart_at_handshake_limit");

    // ---- EN low pulses of 100 ns, outside the handshake rule: printed, not judged
    arm(2'b00, M_ONES, 1'b0);
    raise_en(400);
    wait_ready(K_WAKE + 128 + 10, ok);
    arm(2'b00, M_ZEROS, 1'b0);
    @(posedge CLK);
    #200 EN = 1'b0;
    #100 EN = 1'b1;
    repeat (5) @(posedge CLK);
    #1;
    $display("note short_pulse_100ns_in_high_phase (outside the handshake rule, not judged): READY fell %0d times, PD_N rose %0d times, READY = %b COUNT = %0d after 5 cycles: %s",
             n_ready_fall, n_pdn_rise, READY, COUNT,
             (n_pdn_rise == 0 && READY === 1'b1) ? "missed, the result stays" : "seen");
    @(posedge CLK);
    #(T - 50) EN = 1'b0;   // 50 ns before a rising edge, 50 ns after it
    #100 EN = 1'b1;
    repeat (5) @(posedge CLK);
    #1;
    $display("note short_pulse_100ns_across_edge (outside the handshake rule, not judged): READY fell %0d times, PD_N rose %0d times, READY = %b after 5 cycles: %s",
             n_ready_fall, n_pdn_rise, READY,
             (n_pdn_rise > 0) ? "seen, a new conversion started" : "missed");
    wait_ready(K_WAKE + 128 + 10, ok);
    end_conv();
    // judged: after such pulses, a handshake by the rule gives a correct conversion
    convert(2'b00, M_LFSR, 1'b0, 600);
    report("recovery_after_short_pulses");

    // ---- RST_N asserted mid-run, while CLK and CMP_CLK are high
    arm(2'b01, M_LFSR, 1'b0);
    raise_en(100);
    wait (dec_n == 200);
    #100 RST_N = 1'b0;
    #1;
    if (PD_N !== 1'b0 || INT_RST !== 1'b1 || CMP_CLK !== 1'b0 || CHOP !== 1'b0 || COUNT !== 13'd0 ||
        READY !== 1'b0)
      fail($sformatf("1 ns after RST_N fell: PD_N %b INT_RST %b CMP_CLK %b CHOP %b COUNT %0d READY %b",
                     PD_N, INT_RST, CMP_CLK, CHOP, COUNT, READY));
    d0 = dec_n;
    #(2*T + 300);
    if (dec_n != d0 || PD_N !== 1'b0 || READY !== 1'b0 || COUNT !== 13'd0)
      fail("not idle while RST_N was low");
    // release with EN still high: a fresh conversion
    arm(2'b01, M_LFSR, 1'b0);
    RST_N = 1'b1;
    wait_ready(K_WAKE + 512 + 20, ok);
    if (!ok) fail("no READY after the reset");
    else check_conv(1'b0, 20);
    end_conv();
    report("reset_mid_run");

    // ---- the monitors, over the whole bench
    $display("note monitors: %0d CMP_CLK edges, %0d pulses ended by RST_N, %0d gate-latch changes, %0d output changes",
             cc_edges, cc_trunc, latch_changes, out_changes);
    if (cc_edges < 1000) fail($sformatf("only %0d CMP_CLK edges seen", cc_edges));
    if (cc_bad != 0) fail($sformatf("%0d bad CMP_CLK edges, first: %s", cc_bad, cc_first_bad));
    if (latch_changes == 0) fail("the gate latch never changed");
    if (latch_bad != 0) fail($sformatf("%0d gate-latch changes while CLK was high", latch_bad));
    report("cmp_clk_glitch_free");
    if (out_bad != 0) fail($sformatf("%0d bad output changes (off a CLK rising edge, or unknown 1 ps on), first: %s", out_bad,
                                     out_first_bad));
    report("outputs_registered");
    $display("note chop monitors: %0d CHOP edges, %0d falls under RST_N, %0d falls on an abort edge",
             chop_edges, chop_rst_falls, chop_abort_falls);
    if (chop_edges < 1000) fail($sformatf("only %0d CHOP edges seen", chop_edges));
    if (chop_bad != 0) fail($sformatf("%0d bad CHOP edges (rate f_clk/2 on falling edges only)", chop_bad));
    if (chop_phase_bad != 0) fail($sformatf("%0d decisions with CHOP off its phase", chop_phase_bad));
    if (chop_rest_bad != 0) fail($sformatf("%0d CLK edges with CHOP = 1 in power-down or reset", chop_rest_bad));
    if (chop_pd_bad != 0) fail($sformatf("%0d falls of PD_N with CHOP still 1", chop_pd_bad));
    if (chop_first_bad != "") fail($sformatf("first: %s", chop_first_bad));
    report("chop_rate_phase_rest");

    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that hangs is a failure, never a pass
  initial begin
    #(400_000_000);
    $display("case watchdog: FAIL (bench still running at 400 ms)");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
