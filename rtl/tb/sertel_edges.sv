// Behavioural model of the analog edges around the SERTEL controller, for its benches (not synthesised).
//
// Every rising CLK edge (time t0) launches one reference edge D and one sensing edge C:
//   reference: TAPa passes the even or odd tap multiplexer at t0 + d_in_d + tap[a]; a multiplexer's output
//     rises with the first of its taps whose select (SE for even taps, SO for odd taps) is on as that tap's edge
//     passes. The interpolator puts D between the even edge te and the odd edge to by its weight on the odd side,
//     c = 4 popcount(W[6:0]) + W7 + W8 + 2 W9 (segments of 4, 1, 1 and 2 units of 1/32): D = te + (c/32)(to - te)
//     + d_out_d.
//   sensing: the line's tap m passes the sensing multiplexer at t0 + d_in_c + kT * (lcell[1] + ... + lcell[m]),
//     kT = ((T + 273.15) / 303.15)^alpha; the multiplexer passes the first tap whose MS is on; the dither
//     delays C by DTH x LSB / 4; C = that + d_out_c + DTH LSB/4.
//   The path's fixed delays: d_in_d is the clock input stage and the DLL's first cell with its tap buffer (TAP0
//   after CLK); d_in_c is the same stages in the C path (the replica cell, R13) plus the gates only the C path has
//   (level shifters, tap buffer, the sensing mux), flat in temperature; d_out (shaper, interpolator with edges of
//   two tap spacings, output buffer) is longer than a tap spacing, so D comes after both multiplexer edges, as in
//   the circuit. lcell is the sensing line's real cell (about 0.6 ns at tt, 30 C; the bench sets the corner).
//   Selects are read as each edge passes them, so an edge launched while the controller is changing its
//   outputs may see old and new selects: that is why the controller waits one cycle before sampling.
// C and D are high for half a period. bbpd_m is a flip-flop clocked by D that samples C, so EARLY = 1 when C
// rose within the half period before D (the sensing edge precedes the reference edge): it reads the two edges
// modulo T, as the circuit does, so a sensing edge more than T/2 after the reference reads as preceding it.
//
// The reference DLL's gear flops (TAP0 domain: TAP0 = CLK delayed by t_tap0, any phase against CLK; the flags
// change 50 ps after TAP0) are modelled by cycles: after DLL_RST, FAST for nfast cycles (WIN = 0), COARSE for
// ncoarse cycles (WIN = 1, BBPD = 1), then FINE (FINE = 1), in one of two forms:
//   fine_loop = 0: BBPD holds each value for fine_half cycles (0 first);
//   fine_loop = 1: the loop's bang-bang limit cycle. The line's error e = D - T (ps) starts at fine_e0 (COARSE's
//     overshoot past T); bbpd_r reads 1 when e + j < 0 (the line short of T), j a fixed-seed normal draw of
//     fine_jit ps rms (cycle-to-cycle spread); the pump moves e by +fine_step (read 1) or -fine_step (read 0),
//     fine_lat cycles after the sample that set it (0: the next sample sees the step);
//   fine_loop = 2: runs of one BBPD value, each a fixed-seed draw of 1 to fine_runmax cycles (0 first).
// dll_dead stops every TAP0 edge (no D edges, frozen flags); win_lost forces WIN = 0 until the next DLL_RST.
// sense_dead removes the sensing edge. For the lock-time checks: t_fine is when FINE first rose, t_cross when the
// limit cycle started (fine_loop 1: the first sample with e <= 0, FINE's walk back over the overshoot done;
// fine_loop 0 and 2: FINE's first cycle).

`timescale 1ns / 1fs

module sertel_edges (
    input  logic        CLK,
    input  logic [8:0]  SE,
    input  logic [7:0]  SO,
    input  logic [9:0]  W,
    input  logic [24:1] MS,
    input  logic [1:0]  DTH,
    input  logic        DLL_RST,
    output logic        EARLY,
    output logic        BBPD,
    output logic        WIN,
    output logic        FINE
);
  localparam real T = 10.0;  // ns
  localparam real LSB = T / 512.0;

  // ---- Parameters, set by the bench ----
  real tap[0:16];  // TAPa - TAP0 at lock, ns (tap[16] = T)
  real lcell[1:24];  // sensing cells at 30 C, ns
  real alpha = 0.9;
  real temp_c = 30.0;
  real d_in_d = 1.01, d_out_d = 1.2, d_in_c = 1.56, d_out_c = 1.2;
  real t_tap0 = 1.01;  // TAP0 after CLK (the gear flops' clock), ns
  bit dll_dead = 1'b0, sense_dead = 1'b0, win_lost = 1'b0;
  int nfast = 40, ncoarse = 12, fine_half = 1;
  int fine_loop = 0;  // 0 square wave, 1 loop model, 2 random runs
  real fine_e0 = 40.0, fine_step = 3.0, fine_jit = 0.0;  // ps
  int fine_lat = 0, jseed = 1, fine_runmax = 4;
  realtime t_fine = -1.0, t_cross = -1.0;

  // ---- Steady-state edge times after the launching CLK edge (the bench's expectations) ----
  function automatic real k_temp();
    k_temp = ((temp_c + 273.15) / 303.15) ** alpha;
  endfunction

  function automatic real t_line(input int m);  // sensing line tap m, from the line's input
    real s;
    s = 0.0;
    for (int i = 1; i <= m; i++) s = s + lcell[i];
    t_line = s * k_temp();
  endfunction

  function automatic real t_sense(input int m, input int dth);
    t_sense = d_in_c + t_line(m) + d_out_c + dth * LSB / 4.0;
  endfunction

  function automatic real t_ref(input int code);
    int n, k;
    n = code / 32;
    k = code % 32;
    t_ref = d_in_d + tap[n] + (k / 32.0) * (tap[n+1] - tap[n]) + d_out_d;
  endfunction

  function automatic int w_weight(input logic [9:0] v);  // units of 1/32 on the odd side
    w_weight = v[7] + v[8] + 2 * v[9];
    for (int i = 0; i < 7; i++) w_weight += 4 * v[i];
  endfunction

  // ---- Edges ----
  logic C = 1'b0, D = 1'b0;

  task automatic launch_ref(input realtime t0);
    realtime te, to, td;
    int c;
    te = -1.0;
    to = -1.0;
    fork
      begin : even_mux
        for (int a = 0; a <= 16; a += 2) begin
          #(t0 + d_in_d + tap[a] - $realtime);
          if (SE[a/2]) begin
            te = $realtime;
            break;
          end
        end
      end
      begin : odd_mux
        for (int a = 1; a <= 15; a += 2) begin
          #(t0 + d_in_d + tap[a] - $realtime);
          if (SO[(a-1)/2]) begin
            to = $realtime;
            break;
          end
        end
      end
    join
    if (te >= 0.0 && to >= 0.0) begin
      c  = w_weight(W);
      td = te + (c / 32.0) * (to - te) + d_out_d;
      if (td > $realtime) #(td - $realtime);
      D = 1'b1;
      #(T / 2.0);
      D = 1'b0;
    end
  endtask

  task automatic launch_sense(input realtime t0);
    realtime tc;
    real kt, s;
    int dth;
    tc = -1.0;
    kt = k_temp();
    s  = 0.0;
    for (int m = 1; m <= 24; m++) begin
      s = s + lcell[m];
      #(t0 + d_in_c + s * kt - $realtime);
      if (MS[m]) begin
        tc  = $realtime;
        dth = DTH;
        break;
      end
    end
    if (tc >= 0.0) begin
      #(d_out_c + dth * LSB / 4.0);
      C = 1'b1;
      #(T / 2.0);
      C = 1'b0;
    end
  endtask

  always @(posedge CLK) begin
    if (!dll_dead) fork launch_ref($realtime); join_none
    if (!sense_dead) fork launch_sense($realtime); join_none
  end

  initial EARLY = 1'b0;
  always @(posedge D) EARLY <= C;  // bbpd_m

  // ---- Reference DLL gear flops, TAP0 domain ----
  logic tap0 = 1'b0;
  always @(posedge CLK) if (!dll_dead) tap0 <= #(t_tap0) 1'b1;
  always @(negedge CLK) if (!dll_dead) tap0 <= #(t_tap0) 1'b0;

  localparam real TCQ = 0.05;  // gear flops' clock to output, ns
  int gcnt = 0;
  real e_ps = 0.0;
  bit pump_q[0:15];  // samples waiting to reach the pump (fine_lat cycles)
  bit b_now;
  int run_left = 0;
  initial begin
    BBPD = 1'b0;
    WIN  = 1'b0;
    FINE = 1'b0;
  end
  always @(posedge tap0) begin
    if (DLL_RST) begin
      gcnt = 0;
      win_lost = 1'b0;
      t_fine = -1.0;
      t_cross = -1.0;
      BBPD <= #(TCQ) 1'b0;
      WIN <= #(TCQ) 1'b0;
      FINE <= #(TCQ) 1'b0;
    end else begin
      gcnt = gcnt + 1;
      if (gcnt <= nfast) begin  // FAST: delay well below T
        BBPD <= #(TCQ) 1'b0;
        WIN  <= #(TCQ) 1'b0;
        FINE <= #(TCQ) 1'b0;
      end else if (gcnt <= nfast + ncoarse) begin  // COARSE: in the window, below T (bbpd_r reads 1)
        BBPD <= #(TCQ) 1'b1;
        WIN  <= #(TCQ) ~win_lost;
        FINE <= #(TCQ) 1'b0;
      end else begin  // FINE: bang-bang about T
        if (gcnt == nfast + ncoarse + 1) begin
          t_fine = $realtime + TCQ;
          e_ps = fine_e0;
          for (int i = 0; i < 16; i++) pump_q[i] = 1'b0;
          b_now = 1'b1;
          run_left = 0;
          if (fine_loop != 1) t_cross = t_fine;
        end
        if (fine_loop == 1) begin
          if (t_cross < 0.0 && e_ps <= 0.0) t_cross = $realtime + TCQ;
          b_now = (e_ps + fine_jit * $dist_normal(jseed, 0, 1000) / 1000.0) < 0.0;
          for (int i = 15; i > 0; i--) pump_q[i] = pump_q[i-1];
          pump_q[0] = b_now;
          e_ps = e_ps + (pump_q[fine_lat] ? fine_step : -fine_step);
        end else if (fine_loop == 2) begin
          if (run_left == 0) begin
            b_now = ~b_now;
            run_left = 1 + ($unsigned($random(jseed)) % fine_runmax);
          end
          run_left = run_left - 1;
        end else begin
          b_now = ((gcnt - nfast - ncoarse - 1) / fine_half) % 2 == 1;  // crossed T: 0 first
        end
        BBPD <= #(TCQ) b_now;
        WIN  <= #(TCQ) ~win_lost;
        FINE <= #(TCQ) 1'b1;
      end
    end
  end

endmodule
