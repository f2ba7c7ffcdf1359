// Self-checking bench of the SERTEL controller (Icarus, fixed seeds), around sertel_edges, a behavioural model
// of the sensing and reference edges and of the reference DLL's gear flops (rtl/tb/sertel_edges.sv).
// The trim bracket [m_lo, m_hi] is read from the controller's parameters (dut.M_LO, dut.M_HI).
//
// It checks, against its own reference of the rules in rtl/README.md:
//   - start and lock, cycle by cycle: VREG_EN, DLL_RST (4 cycles), LOCKED (4 BBPD alternations in FINE within
//     16 cycles with WIN), the restart when WIN reads 0, LOCK_FAIL 512 cycles after DLL_RST rose, EN low;
//   - VREG's hold: no search (selects at rest, no code) before dut.VREG_HOLD cycles after VREG_EN rose, also when
//     the DLL locks earlier (a LOAD and a change of TRIM during the hold take effect at its end);
//   - every code: the floor (largest N whose reference edge precedes the sensing edge, from the model's delays at
//     the model's temperature and dither), its latency (27 cycles a code, 3 a decision, the trim's decisions
//     before the first),
//     the tap in use, the dither sequence (0,0,0,0,1,1,1,1,2,...,3 in every group of 16), AVG (sum of the group);
//   - the trim (R12): M_C, the largest tap of the bracket whose sensing edge precedes the reference at N = 307 in
//     true time (0 if none: a tap a period late never counts), every trial inside the bracket and within T/2 of
//     the reference, M and NC stored after the 16th code, M = 0 and NC = 0 after a failed trim;
//   - storage: M and NC change only by RST_N, an accepted LOAD or a trim; LOAD outside the bracket is refused;
//   - on every cycle: one select per tap multiplexer on adjacent taps, the interpolator's segments (W = the map
//     of the code's unit count c, weighted sum 4 popcount(W[6:0]) + W7 + W8 + 2 W9 = c; all 64 of {n[0], k} at
//     the start), at most one sensing tap and only inside the bracket, CODE_VALID only while LOCKED, AVG_VALID
//     only with the 16th code of a group.
// Seeds: three draws of the real sensing cell (0.50-0.80 ns at 30 C) and the first cut's cell at ss (0.92 ns, the
// R12 case: 24 cells over two periods). Scenarios per seed: the whole-sensor deck's RST_N, LOAD and EN timing
// (R15: a LOAD over the 10 ns edge only is lost, the deck's 38-52 ns LOAD is taken at 40 ns, M reads back M_IN,
// codes follow), LOAD with EN low (refused and accepted), trim at 30 C, EN off-on, measurement at -20 C, EN
// dropped mid-conversion, 85 C by a LOAD while running, WIN lost while locked, LOAD while running (accepted and
// refused), TRIM raised while measuring, BBPD alternating too slowly (no lock, LOCK_FAIL) and just fast enough,
// lock on the DLL's FINE limit cycle (runs of 1-4 cycles; the bang-bang loop with pump latency 0-2 and spread) at
// four TAP0 phases, a lock before VREG's hold ends, the bracket's ends (every tap precedes: M = M_HI; none does:
// failed trim), a DLL with no edges, a trim with no sensing edge, measuring with M = 0.
// +bad runs only the bad-input scenarios and prints what the controller did (make rtl-bad); +wrap runs only the
// R12 trim; +lockstudy prints lock times over a sweep of limit cycles.
// Last line: failures = N (N = 0 when every check passed; a time-out or a bench that checked nothing counts).

`timescale 1ns / 1fs

module tb_sertel_ctrl;
  localparam real T = 10.0;
  localparam real LSB = T / 512.0;
  localparam int N_TRIM = 307;
  localparam int SEED0 = 11, SEED1 = 2027, SEED2 = 90210, SEED_SS = 4;
  int m_lo, m_hi;  // the trim's bracket, read from the controller's parameters (set where the RTL says)
  int vreg_hold;  // cycles from VREG_EN to the first search, read from the controller

  // ---- DUT ----
  logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, TRIM = 1'b0, LOAD = 1'b0;
  logic [4:0] M_IN = 5'd0;
  logic [12:0] NC_IN = 13'd0;
  wire EARLY, BBPD, WIN, FINE;
  wire VREG_EN, DLL_RST, CODE_VALID, AVG_VALID, LOCKED, LOCK_FAIL;
  wire [8:0] SE, CODE;
  wire [7:0] SO;
  wire [9:0] W;
  wire [24:1] MS;
  wire [1:0] DTHB;
  wire [12:0] AVG, NC;
  wire [4:0] M;

  sertel_ctrl dut (.*);
  wire [1:0] DTH = ~DTHB;  // the dither step, as the C path's own gates make it

  // The analog blocks see the outputs one clock-to-output (0.2 ns) after CLK.
  wire [8:0] se_a;
  wire [7:0] so_a;
  wire [9:0] w_a;
  wire [24:1] ms_a;
  wire [1:0] dth_a;
  wire dll_rst_a;
  assign #0.2 se_a = SE;
  assign #0.2 so_a = SO;
  assign #0.2 w_a = W;
  assign #0.2 ms_a = MS;
  assign #0.2 dth_a = DTH;
  assign #0.2 dll_rst_a = DLL_RST;

  sertel_edges em (
      .CLK(CLK),
      .SE(se_a),
      .SO(so_a),
      .W(w_a),
      .MS(ms_a),
      .DTH(dth_a),
      .DLL_RST(dll_rst_a),
      .EARLY(EARLY),
      .BBPD(BBPD),
      .WIN(WIN),
      .FINE(FINE)
  );

  always #(T / 2.0) CLK = ~CLK;

  // ---- Bookkeeping ----
  int failures = 0, checks = 0, codes_checked = 0, seed_now = 0;
  int cyc = 0;  // rising CLK edges so far
  bit verbose = 1'b0;
  always @(posedge CLK) cyc <= cyc + 1;

  task automatic fail(input string msg);
    failures++;
    if (failures <= 60) $display("FAIL [seed %0d, cycle %0d] %s", seed_now, cyc, msg);
  endtask

  task automatic check(input bit ok, input string msg);
    checks++;
    if (!ok) fail(msg);
  endtask

  function automatic int ones(input logic [31:0] v);
    ones = 0;
    for (int i = 0; i < 32; i++) ones += v[i];
  endfunction

  function automatic int onehot_index(input logic [31:0] v);  // index of the single 1, -1 otherwise
    onehot_index = -1;
    if (ones(v) == 1)
      for (int i = 0; i < 32; i++) if (v[i]) onehot_index = i;
  endfunction

  // The interpolator's segments for c units of 1/32 on the odd side (rtl/README.md): a = min(c / 4, 7) units of
  // weight 4 on W[6:0], b = c - 4 a on W7, W8 (weight 1) and W9 (weight 2).
  function automatic logic [9:0] w_map(input int c);
    int a, b;
    a = (c / 4 < 7) ? c / 4 : 7;
    b = c - 4 * a;
    w_map = 10'd0;
    for (int i = 0; i < a; i++) w_map[i] = 1'b1;
    case (b)
      1: w_map[7] = 1'b1;
      2: w_map[8:7] = 2'b11;
      3: w_map[9:7] = 3'b101;
      4: w_map[9:7] = 3'b111;
      default: ;
    endcase
  endfunction

  function automatic int w_count(input int nk);  // units on the odd side for N[5:0] = nk: k, or 32 - k for n odd
    w_count = (nk >= 32) ? 64 - nk : nk;
  endfunction

  // Every code's segments: W depends on N[5:0] only, so the 64 values of {n[0], k} cover all 512 codes.
  task automatic check_w_map();
    int c;
    logic [9:0] w;
    for (int nk = 0; nk < 64; nk++) begin
      c = w_count(nk);
      w = dut.dec_w(nk[5:0]);
      check(em.w_weight(w) == c && w === w_map(c),
            $sformatf("N[5:0] %0d: W %b, weight %0d, %0d units expected", nk, w, em.w_weight(w), c));
    end
  endtask

  // ---- Expectations from the model ----
  // Floor: the largest N whose reference edge precedes the sensing edge (0 if none does).
  real amb_margin;
  function automatic int exp_code(input int m, input int dth);
    real tc;
    tc = em.t_sense(m, dth);
    exp_code = 0;
    amb_margin = 1.0e9;
    for (int n = 0; n < 512; n++) begin
      if (em.t_ref(n) < tc) exp_code = n;
      if ((em.t_ref(n) - tc) < amb_margin && (tc - em.t_ref(n)) < amb_margin)
        amb_margin = (em.t_ref(n) > tc) ? em.t_ref(n) - tc : tc - em.t_ref(n);
    end
  endfunction

  // Trim: the largest M in [m_lo, m_hi] whose sensing edge precedes the reference at N_TRIM in true time (not
  // modulo T: a tap a period late is not "preceding"), by the controller's bisection (lo precedes or is m_lo - 1,
  // hi does not or is m_hi + 1); also returns the number of decisions. 0: no tap of the bracket precedes.
  function automatic bit sense_precedes(input int m);
    sense_precedes = !em.sense_dead && (em.t_sense(m, 0) < em.t_ref(N_TRIM));
  endfunction

  function automatic real from_ref(input int m);  // sensing edge of tap m after the reference at N_TRIM, ns
    from_ref = em.t_sense(m, 0) - em.t_ref(N_TRIM);
  endfunction

  bit trim_only = 0;  // +wrap with a failed trim: the case judges the trim's trials alone, no code follows
  int mc_ndec;
  function automatic int exp_mc();
    int lo, hi, mid, best;
    lo = m_lo - 1;
    hi = m_hi + 1;
    mc_ndec = 0;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      mc_ndec++;
      if (sense_precedes(mid)) lo = mid;
      else hi = mid;
    end
    best = 0;  // the definition, independent of the search
    for (int m = m_lo; m <= m_hi; m++) if (sense_precedes(m)) best = m;
    if (best != ((lo < m_lo) ? 0 : lo))
      $display("note: the trim's bisection (%0d) and the largest preceding tap (%0d) differ", lo, best);
    exp_mc = best;
  endfunction

  // ---- Reference of the start and lock rules, advanced at every rising edge ----
  int r_ph = 0;  // 0 off, 1 DLL_RST, 2 acquiring, 3 locked, 4 failed
  int r_k = 0, r_since = 0;
  int r_vc = 0;  // edges with EN high since EN rose, held at the hold
  bit r_go = 0;  // a search may run: locked, and the hold since VREG_EN rose has passed
  logic [15:0] r_hist = 16'd0;
  logic rb1 = 0, rb2 = 0, rb3 = 0, rw1 = 0, rw2 = 0, rf1 = 0, rf2 = 0, r_vreg = 0;
  always @(posedge CLK or negedge RST_N) begin : ref_lock
    logic b2, b3, w2, f2;
    int cnt;
    bit ready;
    if (!RST_N) begin
      r_ph = 0;
      r_vc = 0;
      r_go = 0;
      {rb1, rb2, rb3, rw1, rw2, rf1, rf2, r_vreg} = '0;
      r_hist = 16'd0;
    end else begin
      b2 = rb2;
      b3 = rb3;
      w2 = rw2;
      f2 = rf2;
      rb3 = rb2;
      rb2 = rb1;
      rb1 = BBPD;
      rw2 = rw1;
      rw1 = WIN;
      rf2 = rf1;
      rf1 = FINE;
      r_vreg = EN;
      ready = (r_vc == vreg_hold);
      if (!EN) r_vc = 0;
      else if (!ready) r_vc++;
      if (!EN) r_ph = 0;
      else begin
        case (r_ph)
          0: begin
            r_ph = 1;
            r_k = 0;
            r_since = 0;
          end
          1: begin
            r_k++;
            r_since++;
            if (r_k == 4) begin
              r_ph = 2;
              r_k = 0;
              r_hist = 16'd0;
            end
          end
          2: begin
            r_k++;
            r_since++;
            cnt = 0;
            if (r_k >= 4) begin
              r_hist = (f2 && w2) ? {r_hist[14:0], b2 ^ b3} : 16'd0;
              cnt = ones({16'd0, r_hist});
            end
            if (cnt >= 4) r_ph = 3;
            else if (r_since == 512) r_ph = 4;
          end
          3:
          if (!w2) begin
            r_ph = 1;
            r_k = 0;
            r_since = 0;
          end
          default: ;
        endcase
      end
      r_go = EN && r_ph == 3 && ready;
    end
  end

  // ---- Search tracking and checks, at every falling edge (outputs settled) ----
  int bench_m = 0, bench_nc = 0;  // what M and NC must hold
  bit s_on = 0;  // a search is running (LOCKED)
  bit s_trim = 0;  // the search stores at its 16th code
  bit s_trim_mode = 0;
  int s_start = 0, s_mexp = 0, s_ndec = 0, s_codes = 0, s_sum = 0, s_last = 0;
  int dth_start = 0, dth_prev = 0;
  int codes_seen = 0, last_code = 0, first_code_latency = -1;
  bit go_q = 0, locked_q = 0;
  int ven_cycle = -1;  // the cycle at which VREG_EN rose
  int lock_cycle = -1;  // the cycle at which LOCKED last rose
  bit ven_q = 0;
  int held_starts = 0, free_starts = 0;  // searches that waited for the hold after LOCKED, and those that did not

  task automatic search_start(input int start_cycle);
    s_on = 1;
    s_start = start_cycle;
    s_codes = 0;
    s_sum = 0;
    s_trim_mode = TRIM;
    if (TRIM) begin
      s_trim = 1;
      s_mexp = exp_mc();
      s_ndec = mc_ndec;
    end else begin
      s_trim = 0;
      s_mexp = bench_m;
      s_ndec = 0;
    end
    dth_start = 0;
    if (verbose)
      $display("  search starts at cycle %0d: %s, tap %0d expected", start_cycle, TRIM ? "trim" : "measure",
               s_mexp);
  endtask

  int trials_checked = 0;
  real trial_far = 0.0;  // the trim's trial farthest from the reference, ns
  always @(negedge CLK) begin : monitor
    int ie, io, lo, c, k, npins, expc, want_lat, dth_used, mi;
    if (RST_N && dut.rst_n) begin
      // tap multiplexers and interpolator
      ie = onehot_index({23'd0, SE});
      io = onehot_index({24'd0, SO});
      c = em.w_weight(W);
      check(ie >= 0 && io >= 0, $sformatf("SE %b SO %b: not one select each", SE, SO));
      check(W === w_map(c) && c == w_count(dut.ncur[5:0]),
            $sformatf("W %b: weight %0d, segments of %0d units expected (N %0d)", W, c, w_count(dut.ncur[5:0]),
                      dut.ncur));
      npins = -1;
      if (ie >= 0 && io >= 0) begin
        check((2 * ie - (2 * io + 1) == 1) || ((2 * io + 1) - 2 * ie == 1),
              $sformatf("even tap %0d and odd tap %0d not adjacent", 2 * ie, 2 * io + 1));
        lo = (2 * ie < 2 * io + 1) ? 2 * ie : 2 * io + 1;
        k  = (lo % 2 == 0) ? c : 32 - c;
        check(k >= 0 && k <= 31, $sformatf("weight %0d/32 on TAP%0d out of range", k, lo + 1));
        npins = 32 * lo + k;
      end
      check(ones({8'd0, MS}) <= 1, $sformatf("MS %b: more than one sensing tap", MS));
      if (ones({8'd0, MS}) == 1) begin
        mi = onehot_index({8'd0, MS}) + 1;
        check(mi >= m_lo && mi <= m_hi, $sformatf("MS selects tap %0d, outside the bracket [%0d, %0d]", mi, m_lo,
                                                  m_hi));
        // R12: every tap the trim tries lies within T/2 of the reference at N = 307 (bbpd_m reads modulo T)
        if (s_on && s_trim_mode && cyc - s_start < 3 * s_ndec && !em.sense_dead) begin
          check(from_ref(mi) > -T / 2.0 && from_ref(mi) < T / 2.0,
                $sformatf("the trim tried tap %0d, %.2f ns from the reference at N = %0d: beyond T/2", mi,
                          from_ref(mi), N_TRIM));
          trials_checked++;
          if ((from_ref(mi) > 0 ? from_ref(mi) : -from_ref(mi)) > trial_far)
            trial_far = (from_ref(mi) > 0) ? from_ref(mi) : -from_ref(mi);
        end
      end
      check(!CODE_VALID || LOCKED, "CODE_VALID without LOCKED");
      check(!AVG_VALID || CODE_VALID, "AVG_VALID without CODE_VALID");
      // start and lock, against the reference
      check(VREG_EN === r_vreg, $sformatf("VREG_EN %b, expected %b", VREG_EN, r_vreg));
      check(DLL_RST === (r_ph == 1), $sformatf("DLL_RST %b, expected %b", DLL_RST, r_ph == 1));
      check(LOCKED === (r_ph == 3), $sformatf("LOCKED %b, expected %b", LOCKED, r_ph == 3));
      check(LOCK_FAIL === (r_ph == 4), $sformatf("LOCK_FAIL %b, expected %b", LOCK_FAIL, r_ph == 4));
      if (!r_go) check(MS === 24'd0 && npins == 0 && DTH === 2'd0, "selects not at rest outside a search");
      if (VREG_EN && !ven_q) ven_cycle = cyc;
      ven_q = VREG_EN;

      // searches: none before VREG has had its hold (no trial, no trim decision on an unsettled VREG)
      if (LOCKED && !locked_q) lock_cycle = cyc;
      locked_q = LOCKED;
      if (r_go && !go_q) begin
        check(ven_cycle >= 0 && cyc - ven_cycle >= vreg_hold,
              $sformatf("a search started %0d cycles after VREG_EN rose, %0d at least", cyc - ven_cycle, vreg_hold));
        if (verbose) $display("  VREG_EN at %0d, LOCKED at %0d, search at %0d", ven_cycle, lock_cycle, cyc);
        if (lock_cycle < cyc) held_starts++;
        else free_starts++;
        search_start(cyc);
      end
      if (!r_go) s_on = 0;
      go_q = r_go;

      if (s_on && s_trim && s_mexp == 0 && cyc == s_start + 3 * s_ndec) begin
        bench_m  = 0;  // failed trim: stores M = 0 and NC = 0
        bench_nc = 0;
        s_trim   = 0;
      end

      if (CODE_VALID) begin
        codes_seen++;
        if (!s_on) fail("CODE_VALID with no search running");
        else if (s_mexp == 0) fail("CODE_VALID with no sensing tap");
        else begin
          want_lat = (s_codes == 0) ? s_start + 3 * s_ndec + 27 : s_last + 27;
          check(cyc == want_lat, $sformatf("code at cycle %0d, expected at %0d", cyc, want_lat));
          if (s_codes == 0) first_code_latency = cyc - s_start;
          s_last = cyc;
          check(MS === (24'd1 << (s_mexp - 1)), $sformatf("MS %b during a code, tap %0d expected", MS, s_mexp));
          dth_used = dth_prev;
          check(dth_used == dth_start, "DTH changed during a conversion");
          check(dth_used == (s_codes % 16) / 4,
                $sformatf("code %0d of the group used DTH %0d", s_codes % 16, dth_used));
          expc = exp_code(s_mexp, dth_used);
          if (amb_margin < 1.0e-5) $display("note: code with an edge within 0.01 ps of a step: not judged");
          else begin
            check(CODE == expc, $sformatf("CODE %0d, floor %0d expected (tap %0d, DTH %0d, %.1f C)", CODE, expc,
                                          s_mexp, dth_used, em.temp_c));
            codes_checked++;
          end
          s_sum += CODE;
          s_codes++;
          if (s_codes % 16 == 0) begin
            check(AVG_VALID && AVG == s_sum, $sformatf("AVG %0d (valid %b), sum %0d expected", AVG, AVG_VALID,
                                                       s_sum));
            if (verbose) $display("  16 codes at %.1f C, tap %0d: AVG %0d (%.4f)", em.temp_c, s_mexp, AVG,
                                  AVG / 16.0);
            if (s_trim) begin
              bench_m  = s_mexp;
              bench_nc = s_sum;
              s_trim   = 0;
              if (verbose) $display("  trim stored M %0d, NC %0d", bench_m, bench_nc);
            end
            s_sum = 0;
          end else check(!AVG_VALID, "AVG_VALID before the 16th code of a group");
        end
        dth_start = DTH;
      end
      dth_prev = DTH;
      if (!CODE_VALID && s_on && cyc == s_start) dth_start = DTH;
      check(M == bench_m && NC == bench_nc, $sformatf("M %0d NC %0d, expected %0d and %0d", M, NC, bench_m,
                                                      bench_nc));
    end
  end

  // ---- Drivers: inputs change 1 ns after a falling edge, so the monitor has judged the cycle before ----
  task automatic cycles(input int n);
    repeat (n) @(negedge CLK);
    #1;
  endtask

  task automatic set_trim(input bit v);
    bit was;
    was  = TRIM;
    TRIM = v;
    if (v != was && r_go) search_start(cyc + 1);
  endtask

  task automatic load(input int m, input int nc);
    bit ok;
    ok = (m >= m_lo && m <= m_hi);
    M_IN  = m[4:0];
    NC_IN = nc[12:0];
    LOAD  = 1'b1;
    if (ok) begin
      bench_m  = m;
      bench_nc = nc;
      if (r_go && !(em.win_lost)) search_start(cyc + 1);
    end
    cycles(1);
    LOAD = 1'b0;
    cycles(1);  // LOAD is taken on its rising edge: low again before the next one
  endtask

  // Waits for LOCKED and then for the search's start (VREG's hold may end after the lock).
  task automatic wait_locked(input int timeout);
    int t0;
    t0 = cyc;
    while (!LOCKED && cyc - t0 < timeout) cycles(1);
    if (!LOCKED) fail($sformatf("no lock within %0d cycles", timeout));
    else if (verbose) $display("  LOCKED after %0d cycles", cyc - t0);
    while (LOCKED && !r_go && cyc - t0 < timeout + vreg_hold) cycles(1);
    if (LOCKED && !r_go) fail($sformatf("locked, but no search within %0d cycles", timeout + vreg_hold));
  endtask

  task automatic wait_codes(input int n);
    int c0, t0;
    c0 = codes_seen;
    t0 = cyc;
    while (codes_seen - c0 < n && cyc - t0 < 27 * n + 200) cycles(1);
    if (codes_seen - c0 < n) fail($sformatf("%0d codes expected, %0d came", n, codes_seen - c0));
  endtask

  task automatic wait_trim_done(input int timeout);
    int t0;
    t0 = cyc;
    while (s_trim && cyc - t0 < timeout) cycles(1);
    if (s_trim) fail("the trim did not store M and NC");
  endtask

  // ---- Model parameters for one seed ----
  int rseed = 1;
  function automatic real urand();
    urand = ($unsigned($random(rseed)) % 1000003) / 1000003.0;
  endfunction

  // The sensing line's real cell: 0.6 ns at tt, 30 C; the process factor g spans about 0.5 ns (ff) to 0.8 ns
  // (ss, 1.14 V). g_force > 0 sets it instead: 0.92 / 0.6 is the first cut's cell at ss, 1.14 V, the case whose
  // trim landed a period off (R12). The C path's own gates (level shifters, tap buffer, sensing mux: 0.55 ns at
  // tt, flat in temperature) scale with g; the stages both paths share (input stage and first DLL cell, TAP0
  // about 1 ns after CLK) do not.
  localparam real CELL_TT = 0.600, C_ONLY_TT = 0.55;
  real g_now = 1.0;
  task automatic setup_model(input int seed, input real g_force);
    real g;
    rseed = seed;
    g = 0.83 + 0.5 * urand();
    if (g_force > 0.0) g = g_force;
    g_now = g;
    em.alpha = 0.86 + 0.08 * urand();
    for (int i = 1; i <= 24; i++) em.lcell[i] = CELL_TT * g * (1.0 + 0.02 * (urand() - 0.5));
    em.tap[0] = 0.0;
    for (int a = 1; a < 16; a++) em.tap[a] = a * T / 16.0 + 0.006 * (urand() - 0.5);
    em.tap[16] = T;
    em.d_in_d = 1.01;
    em.d_out_d = 1.2;
    em.d_in_c = 1.01 + 0.02 * (urand() - 0.5) + C_ONLY_TT * g;
    em.d_out_c = 1.2 + 0.02 * (urand() - 0.5);
    em.t_tap0 = 1.01;
    em.nfast = 30 + (urand() * 40);
    em.ncoarse = 5 + (urand() * 10);
    em.fine_half = 1;
    em.fine_loop = 0;
    em.dll_dead = 0;
    em.sense_dead = 0;
    em.win_lost = 0;
    em.temp_c = 30.0;
    $display("seed %0d: process %.3f, alpha %.3f, cell %.1f ps at 30 C, FAST %0d, COARSE %0d cycles", seed, g,
             em.alpha, em.lcell[1] * 1000.0, em.nfast, em.ncoarse);
    report_bracket();
  endtask

  // Where the bracket's taps lie against the reference at N = 307 (30 C): the trim must never try one beyond T/2.
  task automatic report_bracket();
    string far;
    far = "";
    for (int m = m_lo; m <= m_hi; m++)
      if (from_ref(m) <= -T / 2.0 || from_ref(m) >= T / 2.0) far = {far, $sformatf(" %0d", m)};
    if (far.len() == 0) far = " none";
    $display("  bracket [%0d, %0d]: tap %0d at %+.2f ns, tap %0d at %+.2f ns from the reference; beyond T/2:%s",
             m_lo, m_hi, m_lo, from_ref(m_lo), m_hi, from_ref(m_hi), far);
  endtask

  task automatic reset_dut();
    EN = 0;
    TRIM = 0;
    LOAD = 0;
    M_IN = 0;
    NC_IN = 0;
    RST_N = 0;
    bench_m = 0;
    bench_nc = 0;
    s_on = 0;
    cycles(3);
    RST_N = 1;
    cycles(3);
  endtask

  // ---- Scenarios ----
  int bench_m_restore = 0, bench_nc_restore = 0;  // a valid tap and sum to LOAD after the failed trim
  task automatic sc_dead_dll();
    int t0, c0, fail_at;
    EN = 0;
    cycles(3);
    em.dll_dead = 1;
    c0 = codes_seen;
    EN = 1;
    t0 = cyc + 1;  // EN is sampled at the next edge, where DLL_RST rises
    fail_at = -1;
    while (cyc - t0 < 600) begin
      cycles(1);
      if (LOCK_FAIL && fail_at < 0) fail_at = cyc - t0;
    end
    check(fail_at == 512, $sformatf("no DLL edges: LOCK_FAIL at %0d cycles, 512 expected", fail_at));
    check(codes_seen == c0 && !LOCKED, "no DLL edges: a code or LOCKED came");
    if (verbose)
      $display("bad input: DLL gives no edges: LOCK_FAIL rose %0d cycles after DLL_RST rose, LOCKED %b, %0d codes",
               fail_at, LOCKED, codes_seen - c0);
    EN = 0;
    cycles(2);
    check(!LOCK_FAIL, "LOCK_FAIL not cleared by EN low");
    if (verbose) $display("bad input: EN low clears LOCK_FAIL: LOCK_FAIL %b", LOCK_FAIL);
    em.dll_dead = 0;
    cycles(2);
  endtask

  task automatic sc_en_drop_mid_conversion();
    int c0, t0, t_lock;
    wait_codes(2);
    cycles(13);  // 13 cycles into a conversion
    EN = 0;
    c0 = codes_seen;
    cycles(3);
    check(!LOCKED && !DLL_RST && codes_seen == c0, "EN low: LOCKED, DLL_RST or a code");
    if (verbose)
      $display("bad input: EN dropped 13 cycles into a conversion: LOCKED %b, VREG_EN %b, codes while low %0d, M %0d, NC %0d kept",
               LOCKED, VREG_EN, codes_seen - c0, M, NC);
    EN = 1;
    t0 = cyc;
    wait_locked(800);
    t_lock = cyc - t0;
    wait_codes(1);
    if (verbose)
      $display("bad input: EN high again: DLL_RST for 4 cycles, LOCKED after %0d cycles, first code %0d after %0d cycles (floor %0d)",
               t_lock, CODE, first_code_latency, exp_code(bench_m, 0));
    wait_codes(15);
  endtask

  task automatic sc_bad_load();
    int m0, nc0, c0;
    int outside[3];
    outside = '{m_lo - 1, m_hi + 1, 24};
    // with EN low
    EN = 0;
    cycles(3);
    m0  = M;
    nc0 = NC;
    load(0, 4321);
    check(M == m0 && NC == nc0, "LOAD M_IN 0 accepted");
    if (verbose) $display("bad input: LOAD M_IN 0 with EN low: M %0d -> %0d, NC %0d -> %0d (refused)", m0, M, nc0, NC);
    load(25, 4321);
    check(M == m0 && NC == nc0, "LOAD M_IN 25 accepted");
    if (verbose) $display("bad input: LOAD M_IN 25 with EN low: M %0d -> %0d, NC %0d -> %0d (refused)", m0, M, nc0, NC);
    load(31, 4321);
    check(M == m0 && NC == nc0, "LOAD M_IN 31 accepted");
    if (verbose) $display("bad input: LOAD M_IN 31 with EN low: M %0d -> %0d, NC %0d -> %0d (refused)", m0, M, nc0, NC);
    // taps the sensing mux does not have: just outside the bracket, and the line's last tap
    foreach (outside[i]) begin
      if (outside[i] >= m_lo && outside[i] <= m_hi) continue;
      load(outside[i], 4321);
      check(M == m0 && NC == nc0, $sformatf("LOAD M_IN %0d (outside [%0d, %0d]) accepted", outside[i], m_lo, m_hi));
      if (verbose)
        $display("bad input: LOAD M_IN %0d (no such tap in the mux) with EN low: M %0d -> %0d, NC %0d -> %0d (refused)",
                 outside[i], m0, M, nc0, NC);
    end
    // with EN high, while converting: refused without a restart (the monitor checks the code timing)
    EN = 1;
    wait_locked(800);
    wait_codes(1);
    cycles(7);
    c0 = codes_seen;
    load(0, 111);
    load(30, 111);
    load(m_lo - 1, 111);
    load(m_hi + 1, 111);
    wait_codes(3);
    check(M == m0 && NC == nc0, "LOAD outside the bracket with EN high accepted");
    if (verbose)
      $display("bad input: LOAD M_IN 0, 30, %0d and %0d while converting: M %0d, NC %0d kept, codes went on (%0d codes)",
               m_lo - 1, m_hi + 1, M, NC, codes_seen - c0);
  endtask

  task automatic sc_failed_trim();
    int c0;
    EN = 0;
    cycles(3);
    em.sense_dead = 1;
    TRIM = 1;
    EN = 1;
    c0 = codes_seen;
    wait_locked(800);
    cycles(40);
    check(M == 0 && NC == 0 && codes_seen == c0, "failed trim: M, NC not 0 or a code came");
    if (verbose)
      $display("bad input: trim with no sensing edge before the reference: M %0d, NC %0d, %0d codes, LOCKED %b",
               M, NC, codes_seen - c0, LOCKED);
    set_trim(0);  // measure with M = 0: idle
    cycles(100);
    check(codes_seen == c0, "codes with M 0");
    if (verbose) $display("bad input: measuring with M 0: %0d codes in 100 cycles", codes_seen - c0);
    em.sense_dead = 0;
    load(bench_m_restore, bench_nc_restore);
    wait_codes(2);
    if (verbose) $display("bad input: LOAD M_IN %0d while idle: codes resume (CODE %0d)", M, CODE);
  endtask

  // R15: the whole-sensor deck's timing. Its CLK rises at 0, 10, 20 ns ...; RST_N rises at 5.1 ns, so the two-flop
  // release holds the controller through the edge at 20 ns and it acts from the edge at 30 ns. The first cut's
  // LOAD (high from 8.1 to 12 ns, over the edge at 10 ns only) is lost: M stays 0 and no code comes. The deck's
  // LOAD, high from 38 to 52 ns, is taken at the 40 ns edge; EN rises at 60 ns (its crossing 50 ps after the CLK
  // crossing, as the deck's 100 ps ramp puts it, so the 70 ns edge is the first to see it); M reads back M_IN
  // before EN, and the codes then use it.
  task automatic sc_r15_deck_timing(input int m_in, input int nc_in);
    realtime t0;
    int c0;
    EN = 0;
    TRIM = 0;
    LOAD = 0;
    M_IN = m_in[4:0];
    NC_IN = nc_in[12:0];
    for (int pass = 0; pass < 2; pass++) begin
      RST_N = 0;
      bench_m = 0;
      bench_nc = 0;
      s_on = 0;
      cycles(3);
      @(posedge CLK);
      t0 = $realtime;  // the deck's time 0
      #(5.1) RST_N = 1;
      if (pass == 0) begin
        #(8.1 - 5.1) LOAD = 1;
        #(12.0 - 8.1) LOAD = 0;
        #(59.0 - 12.0);
        check(M == 0 && NC == 0, $sformatf("R15: a LOAD over the 10 ns edge only was taken (M %0d)", M));
      end else begin
        #(38.0 - 5.1) LOAD = 1;
        #(39.0 - 38.0);
        check(M == 0, "R15: M changed before the 40 ns edge");
        #(41.0 - 39.0);
        bench_m = m_in;  // taken at the 40 ns edge
        bench_nc = nc_in;
        #(52.0 - 41.0) LOAD = 0;
        #(59.0 - 52.0);
        check(M == m_in && NC == nc_in, $sformatf("R15: M %0d NC %0d at 59 ns, M_IN %0d NC_IN %0d loaded at 40 ns", M,
                                                  NC, m_in, nc_in));
      end
      #(60.05 - 59.0) EN = 1;
      c0 = codes_seen;
      wait_locked(800);
      if (pass == 0) begin
        cycles(100);
        check(codes_seen == c0 && M == 0, "R15: a code with the LOAD lost");
      end else begin
        wait_codes(4);
      end
      $display("seed %0d: R15 deck timing, LOAD from %s ns: M %0d (M_IN %0d), %0d codes after the lock", seed_now,
               pass ? "38 to 52" : "8.1 to 12", M, m_in, codes_seen - c0);
      EN = 0;
      cycles(3);
    end
    LOAD = 0;
  endtask

  // The bracket's ends, each with every trial within T/2 of the reference: a line so fast that every tap of the
  // bracket precedes the reference (M_C = M_HI, stored after 16 codes), and one so slow that none does (a failed
  // trim: M = 0, NC = 0, no code). The line budget B is the time from the line's input to the reference.
  task automatic sc_trim_ends();
    real keep[1:24];
    real b, cell_ns;
    int c0;
    for (int i = 1; i <= 24; i++) keep[i] = em.lcell[i];
    b = em.t_ref(N_TRIM) - em.d_in_c - em.d_out_c;
    for (int pass = 0; pass < 2; pass++) begin
      EN = 0;
      TRIM = 0;
      cycles(3);
      cell_ns = (pass == 0) ? 0.9 * b / m_hi : 1.02 * b / m_lo;
      for (int i = 1; i <= 24; i++) em.lcell[i] = cell_ns;
      TRIM = 1;
      EN = 1;
      c0 = codes_seen;
      wait_locked(800);
      if (pass == 0) begin
        wait_trim_done(15 + 16 * 27 + 10);
        check(M == m_hi, $sformatf("every tap precedes: M %0d, %0d (M_HI) expected", M, m_hi));
      end else begin
        cycles(40);
        check(M == 0 && NC == 0 && codes_seen == c0, $sformatf("no tap precedes: M %0d NC %0d, %0d codes", M, NC,
                                                              codes_seen - c0));
      end
      if (pass == 0) $display("seed %0d: trim with a %.0f ps cell, every tap precedes: M %0d, NC %0d", seed_now,
                              cell_ns * 1000.0, M, NC);
      else $display("seed %0d: trim with a %.0f ps cell, no tap of the bracket precedes: M %0d, NC %0d", seed_now,
                    cell_ns * 1000.0, M, NC);
    end
    EN = 0;
    TRIM = 0;
    cycles(3);
    for (int i = 1; i <= 24; i++) em.lcell[i] = keep[i];
  endtask

  // A DLL that locks before VREG's hold ends (FAST and COARSE 8 and 4 cycles): LOCKED rises, but nothing is searched
  // until the hold's end; a LOAD accepted and TRIM raised during the hold take effect there (a trim, whose tap and
  // codes the monitor judges).
  task automatic sc_early_lock();
    int nf, nco, t0, c0, alt;
    nf = em.nfast;
    nco = em.ncoarse;
    EN = 0;
    TRIM = 0;
    cycles(3);
    em.nfast = 8;
    em.ncoarse = 4;
    em.temp_c = 30.0;
    c0 = codes_seen;
    EN = 1;
    t0 = cyc;
    while (!LOCKED && cyc - t0 < 200) cycles(1);
    check(LOCKED && !r_go, $sformatf("early lock: LOCKED %b after %0d cycles, a search %b (hold %0d)", LOCKED,
                                     cyc - t0, r_go, vreg_hold));
    alt = other_tap(bench_m_restore);
    load(alt, 2500);
    check(M == alt && NC == 2500, "early lock: LOAD during the hold not taken");
    set_trim(1);
    wait_locked(800);
    check(codes_seen == c0 && cyc - t0 >= vreg_hold, "early lock: a code before the hold's end");
    wait_trim_done(15 + 16 * 27 + 10);
    check(M == exp_mc(), $sformatf("early lock: trim after the hold: M %0d, %0d expected", M, exp_mc()));
    $display("seed %0d: early lock, %0d cycles after EN; a LOAD and TRIM during the hold; trim from its end: M %0d",
             seed_now, lock_cycle - ven_cycle + 1, M);
    EN = 0;
    TRIM = 0;
    cycles(3);
    em.nfast = nf;
    em.ncoarse = nco;
    if (M == 0) load(bench_m_restore, bench_nc_restore);
  endtask

  // Lock on the DLL's FINE limit cycle, with TAP0 at four phases against CLK (the reference model checks the rule
  // itself on every cycle):
  //   - runs of 1 to 4 cycles of one BBPD value (random draws): LOCKED within 21 cycles of FINE (4 runs of 4, the
  //     two synchronising flops, one edge);
  //   - the loop, bang-bang at 3 ps a step around T after COARSE's 40 ps overshoot, pump latency 0 to 2 cycles
  //     (runs of 1, 3 and 5), without and with a cycle-to-cycle spread of 5 ps rms (+-15 ps): LOCKED, no LOCK_FAIL;
  //     the cycles from the limit cycle's start (FINE's walk back done) are printed.
  int lock_from_start = -1, lock_from_fine = -1;
  bit early_lock = 0;
  task automatic lock_on_loop(input int mode, input int lat, input real jit, input real phase, input int timeout,
                              input int jseed);
    EN = 0;
    cycles(3);
    em.fine_loop = mode;
    em.fine_lat = lat;
    em.fine_jit = jit;
    em.fine_step = 3.0;
    em.fine_e0 = 40.0;
    em.fine_runmax = 4;
    em.t_tap0 = phase;
    em.jseed = jseed;
    EN = 1;
    lock_from_start = -1;
    lock_from_fine = -1;
    early_lock = 0;
    repeat (timeout) begin
      if (LOCKED) break;
      cycles(1);
    end
    if (LOCKED && em.t_fine >= 0.0) begin
      // LOCKED rose at the last rising edge, T/2 + 1 ns before now
      lock_from_fine = $rtoi(($realtime - 1.0 - T / 2.0 - em.t_fine) / T + 0.999);
      // locked before the walk back ended (the spread's own alternations): 0
      lock_from_start = (em.t_cross >= 0.0) ? $rtoi(($realtime - 1.0 - T / 2.0 - em.t_cross) / T + 0.999) : 0;
      early_lock = (em.t_cross < 0.0);
    end
  endtask

  localparam int LOCK_AFTER_START = 21;  // cycles: 4 runs of 4, the two synchronising flops, one edge
  task automatic sc_lock_limit_cycles();
    real phases[4];
    real jits[2];
    int worst[2];
    string what;
    phases = '{1.01, 4.96, 9.97, 0.03};
    jits = '{0.0, 5.0};
    worst = '{0, 0};
    foreach (phases[p]) begin
      for (int r = 0; r < 3; r++) begin  // random runs of 1 to 4 cycles
        lock_on_loop(2, 0, 0.0, phases[p], 800, seed_now + 31 * r + p);
        check(LOCKED && lock_from_start >= 0 && lock_from_start <= LOCK_AFTER_START,
              $sformatf("BBPD runs of 1-4 cycles (TAP0 %.2f ns after CLK): locked %0d cycles after FINE, %0d at most",
                        phases[p], lock_from_start, LOCK_AFTER_START));
        if (lock_from_start > worst[0]) worst[0] = lock_from_start;
      end
      for (int lat = 0; lat <= 2; lat++)
        foreach (jits[j]) begin
          lock_on_loop(1, lat, jits[j], phases[p], 800, 1000 * lat + 10 * j + p + seed_now);
          what = $sformatf("FINE loop (pump latency %0d, %.0f ps rms, TAP0 %.2f ns after CLK)", lat, jits[j],
                           phases[p]);
          // judged: a lock, and no LOCK_FAIL; the time is reported (the spread can stretch a run past 4 cycles)
          check(LOCKED && lock_from_start >= 0, $sformatf("%s: no lock", what));
          if (lock_from_start > worst[1]) worst[1] = lock_from_start;
        end
      wait_codes(1);
    end
    $display("seed %0d: FINE limit cycles, four TAP0 phases: LOCKED at most %0d cycles after FINE (runs of 1-4), %0d after the walk back (loop, latency 0-2, 0 and 5 ps rms)",
             seed_now, worst[0], worst[1]);
    EN = 0;
    cycles(3);
    em.fine_loop = 0;
    em.t_tap0 = 1.01;
  endtask

  // +lockstudy: how long the rule takes on limit cycles of growing pump latency (longer runs of one BBPD value)
  // and spread, printed, not judged.
  task automatic lock_study();
    real jits[3];
    jits = '{0.0, 5.0, 10.0};
    for (int lat = 0; lat <= 9; lat++)
      foreach (jits[j])
        for (int r = 0; r < 3; r++) begin
          lock_on_loop(1, lat, jits[j], 1.01, 600, 7 + r);
          if (lock_from_start >= 0)
            $display("lock study: pump latency %0d, spread %4.1f ps rms, draw %0d: LOCKED %3d cycles after FINE, %3d after the limit cycle's start%s",
                     lat, jits[j], r, lock_from_fine, lock_from_start,
                     early_lock ? " (before the walk back ended)" : "");
          else
            $display("lock study: pump latency %0d, spread %4.1f ps rms, draw %0d: no lock (LOCK_FAIL %b)", lat,
                     jits[j], r, LOCK_FAIL);
          if (jits[j] == 0.0) break;
        end
    EN = 0;
    cycles(3);
    em.fine_loop = 0;
  endtask

  // Another tap of the bracket, 1 to 3 from m, whose codes at the model's temperature stay inside one period.
  function automatic int other_tap(input int m);
    int d[6];
    real t;
    d = '{-3, 3, -2, 2, -1, 1};
    other_tap = m;
    foreach (d[i]) begin
      t = em.t_sense(m + d[i], 3) - em.t_ref(0);
      if (m + d[i] >= m_lo && m + d[i] <= m_hi && t > 0.3 && t < T - 0.3) return m + d[i];
    end
  endfunction

  task automatic run_seed(input int seed, input real g_force);
    int mc, alt, mfuse;
    seed_now = seed;
    setup_model(seed, g_force);
    // R15: the whole-sensor deck's reset, LOAD and EN timing, with the tap this line's trim finds
    em.temp_c = 30.0;
    // a line the bracket cannot trim (no tap of it precedes the reference) measures on the bracket's first tap
    mfuse = (exp_mc() > 0) ? exp_mc() : m_lo;
    sc_r15_deck_timing(mfuse, 4000 + seed % 97);
    reset_dut();
    check(M == 0 && NC == 0 && !LOCKED && !LOCK_FAIL && !VREG_EN, "state after reset");
    // LOAD with EN low: refused and accepted
    load(0, 77);
    load(25, 77);
    load(31, 77);
    load(m_lo - 1, 77);
    load(m_hi + 1, 77);
    load((m_lo + m_hi) / 2, 1111);
    cycles(2);
    check(M == (m_lo + m_hi) / 2 && NC == 1111, "LOAD with EN low");
    // Trim at 30 C
    em.temp_c = 30.0;
    TRIM = 1;
    EN = 1;
    wait_locked(800);
    wait_trim_done(15 + 16 * 27 + 10);
    mc = M;
    check(mc == exp_mc(), $sformatf("trim at 30 C: M %0d, %0d expected", mc, exp_mc()));
    $display("seed %0d: trim at 30 C: M %0d, NC %0d (%.4f), first code after %0d cycles", seed, M, NC, NC / 16.0,
             first_code_latency);
    if (mc > 0) wait_codes(3);  // the trim goes on converting
    // EN off-on; measure at -20 C with the stored M and NC
    cycles(11);
    EN = 0;
    cycles(20);
    TRIM = 0;
    if (mc == 0) load(mfuse, 4000);  // a failed trim: measure on the bracket's first tap
    em.temp_c = -20.0;
    EN = 1;
    wait_locked(800);
    wait_codes(16);
    $display("seed %0d: -20 C: AVG %0d (%.4f)", seed, AVG, AVG / 16.0);
    // EN dropped in the middle of a conversion
    sc_en_drop_mid_conversion();
    // 85 C, restarted by a LOAD of the same values while running (the edges change with the restart)
    cycles(5);
    em.temp_c = 85.0;
    load(bench_m, bench_nc);
    wait_codes(16);
    $display("seed %0d: 85 C: AVG %0d (%.4f)", seed, AVG, AVG / 16.0);
    // WIN lost while locked: LOCKED drops, DLL_RST again, relock, codes resume
    cycles(9);
    em.win_lost = 1;
    cycles(5);  // WIN falls at the next TAP0 edge, then two synchronising flops
    check(!LOCKED, "WIN lost: LOCKED did not drop");
    wait_locked(800);
    wait_codes(5);
    // LOAD another tap while running
    cycles(3);
    alt = other_tap(mfuse);
    load(alt, 3000);
    wait_codes(4);
    // LOAD refused while running, then TRIM raised while measuring at 30 C
    sc_bad_load();
    cycles(6);
    em.temp_c = 30.0;
    set_trim(1);
    wait_trim_done(15 + 16 * 27 + 10);
    check(M == mc, $sformatf("second trim at 30 C: M %0d, %0d expected", M, mc));
    bench_m_restore = (M > 0) ? M : mfuse;
    bench_nc_restore = (M > 0) ? NC : 4000;
    // BBPD alternating every 6 cycles: 3 alternations in 16 cycles, no lock, LOCK_FAIL
    EN = 0;
    TRIM = 0;
    cycles(3);
    if (M == 0) load(bench_m_restore, bench_nc_restore);  // after a failed trim: a tap to measure with
    em.fine_half = 6;
    EN = 1;
    cycles(530);
    check(LOCK_FAIL && !LOCKED, "BBPD too slow: LOCK_FAIL expected");
    // every 5 cycles: 4 alternations within 16 cycles, locks
    EN = 0;
    cycles(3);
    em.fine_half = 5;
    EN = 1;
    wait_locked(800);
    wait_codes(2);
    em.fine_half = 1;
    // the DLL's FINE limit cycle, and the trim bracket's ends
    sc_lock_limit_cycles();
    sc_early_lock();
    sc_trim_ends();
    // bad inputs
    sc_dead_dll();
    sc_failed_trim();
    EN = 0;
    cycles(5);
  endtask

  initial begin
    int t_end, m0;
    m_lo = dut.M_LO;
    m_hi = dut.M_HI;
    vreg_hold = dut.VREG_HOLD;
    $display("trim bracket [M_LO, M_HI] = [%0d, %0d] (rtl/sertel_ctrl.sv)", m_lo, m_hi);
    check_w_map();
    if ($test$plusargs("bad")) begin
      verbose = 1;
      seed_now = SEED0;
      setup_model(SEED0, 0.0);
      reset_dut();
      m0 = exp_mc();
      load(m0, 4500);
      bench_m_restore = m0;
      bench_nc_restore = 4500;
      em.temp_c = 30.0;
      EN = 1;
      wait_locked(800);
      sc_dead_dll();
      EN = 1;
      wait_locked(800);
      sc_en_drop_mid_conversion();
      sc_bad_load();
      sc_failed_trim();
    end else if ($test$plusargs("wrap")) begin
      // R12 alone: the trim at 30 C on the first cut's cell at ss (0.92 ns), then 16 codes
      seed_now = SEED_SS;
      setup_model(SEED_SS, 0.92 / CELL_TT);
      reset_dut();
      TRIM = 1;
      EN = 1;
      wait_locked(800);
      wait_trim_done(15 + 16 * 27 + 10);
      $display("seed %0d: trim at 30 C: M %0d, NC %0d (%.4f), first code after %0d cycles", seed_now, M, NC,
               NC / 16.0, first_code_latency);
      // With a bracket that holds no tap before the reference for this cell (its true tap lies below M_LO), the
      // designed answer is a failed trim, M = 0, and no code: what R12 asks is that no trial leaves T/2 and the trim
      // never lands a period late. A tap in the bracket is judged with its codes as in every other case.
      if (M == 0) begin
        if (exp_mc() >= m_lo) fail($sformatf("the trim failed although tap %0d of the bracket precedes", exp_mc()));
        else $display("seed %0d: no tap of [%0d, %0d] precedes the reference: a failed trim, M 0", seed_now, m_lo,
                      m_hi);
        trim_only = 1;  // a case of the trim alone: no code follows a failed trim
      end
    end else if ($test$plusargs("lockstudy")) begin
      seed_now = SEED0;
      setup_model(SEED0, 0.0);
      reset_dut();
      load(exp_mc(), 4500);
      lock_study();
      codes_checked = 10;  // a study, not a check of codes
    end else begin
      run_seed(SEED0, 0.0);
      run_seed(SEED1, 0.0);
      run_seed(SEED2, 0.0);
      run_seed(SEED_SS, 0.92 / CELL_TT);  // the first cut's cell at ss, 1.14 V: the R12 case
    end
    $display("trim: %0d trials, all inside [%0d, %0d], the farthest %.2f ns from the reference", trials_checked, m_lo,
             m_hi, trial_far);
    if (codes_checked < 10 && !trim_only) fail($sformatf("only %0d codes judged", codes_checked));
    $display("VREG's hold (%0d cycles from VREG_EN): %0d searches started at its end after an earlier lock, %0d at the lock",
             vreg_hold, held_starts, free_starts);
    if (held_starts == 0 && !trim_only && !$test$plusargs("lockstudy") && !$test$plusargs("bad"))
      fail("no search waited for VREG's hold: the hold was not exercised");
    $display("bench: %0d checks, %0d codes judged against the floor", checks, codes_checked);
    $display("failures = %0d", failures);
    $finish;
  end

  // +trace prints every decision of the conversions (debugging aid)
  always @(posedge CLK)
    if ($test$plusargs("trace") && dut.st == 3 && dut.rs == 2 && dut.ph == 2)
      $display("  trace cycle %0d: N %0d EARLY_s1 %b  t_ref %.4f t_sense %.4f (tap %0d dth %0d)", cyc, dut.ncur,
               dut.early_s1, em.t_ref(dut.ncur), em.t_sense(dut.msel, dut.dth), dut.msel, dut.dth);

  // A bench that hangs fails.
  initial begin
    #(T * 600000);
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
